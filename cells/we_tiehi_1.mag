magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 200
<< scnmos >>
rect 113 47 143 131
<< scpmoshvt >>
rect 113 297 143 497
<< ndiff >>
rect 60 47 113 131
rect 143 47 199 131
<< pdiff >>
rect 60 297 113 497
rect 143 297 199 497
<< ndiffc >>
rect 68 67 102 101
rect 154 67 188 101
<< pdiffc >>
rect 68 309 102 343
rect 68 377 102 411
rect 68 445 102 479
rect 154 309 188 343
rect 154 377 188 411
<< poly >>
rect 113 21 143 47
rect 113 131 143 199
rect 113 199 198 265
rect 113 265 143 297
rect 113 497 143 523
<< polycont >>
rect 154 215 188 249
<< locali >>
rect 0 -17 276 17
rect 68 17 102 117
rect 154 51 188 265
rect 68 293 102 527
rect 138 309 220 443
rect 0 527 276 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 154 309 188 343 0 FreeSans 100 0 0 0 HI
port 1 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
<< end >>

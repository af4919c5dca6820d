magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 200
<< scnmos >>
rect 125 55 155 159
<< scpmoshvt >>
rect 125 297 155 497
<< ndiff >>
rect 72 55 125 159
rect 155 55 208 159
<< pdiff >>
rect 72 297 125 497
rect 155 297 208 497
<< ndiffc >>
rect 80 90 114 124
rect 166 90 200 124
<< pdiffc >>
rect 80 309 114 343
rect 80 377 114 411
rect 80 445 114 479
rect 166 309 200 343
rect 166 393 200 427
<< poly >>
rect 125 29 155 55
rect 125 159 155 297
rect 125 497 155 523
rect 65 199 125 265
<< polycont >>
rect 75 215 109 249
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 80 17 114 140
rect 80 293 114 527
rect 59 215 125 249
rect 160 74 210 443
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 75 215 109 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 168 215 202 249 0 FreeSans 100 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 213 170 247 190 0 FreeSans 100 0 0 0 VNB
port 6 nsew ground bidirectional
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

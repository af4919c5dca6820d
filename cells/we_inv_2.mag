magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 200
<< scnmos >>
rect 80 47 110 151
rect 166 47 196 151
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiff >>
rect 27 47 80 151
rect 110 47 166 151
rect 196 47 249 151
<< pdiff >>
rect 27 297 80 497
rect 110 297 166 497
rect 196 297 249 497
<< ndiffc >>
rect 35 73 69 107
rect 121 73 155 107
rect 207 73 241 107
<< pdiffc >>
rect 35 309 69 343
rect 121 309 155 343
rect 207 309 241 343
rect 35 377 69 411
rect 207 377 241 411
rect 121 425 155 459
rect 35 445 69 479
rect 207 445 241 479
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 80 151 110 199
rect 166 151 196 199
rect 27 199 196 265
rect 80 265 110 297
rect 166 265 196 297
rect 80 497 110 523
rect 166 497 196 523
<< polycont >>
rect 37 215 71 249
<< locali >>
rect 0 -17 276 17
rect 35 17 69 123
rect 207 17 241 123
rect 121 57 155 475
rect 21 215 87 249
rect 35 293 69 527
rect 207 293 241 527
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
flabel locali s 37 215 71 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 121 215 155 249 0 FreeSans 100 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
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

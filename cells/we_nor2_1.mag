magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 200
<< scnmos >>
rect 80 47 110 131
rect 166 47 196 131
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiff >>
rect 27 47 80 131
rect 110 47 166 131
rect 196 47 249 131
<< pdiff >>
rect 27 297 80 497
rect 110 297 166 497
rect 196 297 249 497
<< ndiffc >>
rect 35 67 69 101
rect 121 67 155 101
rect 207 67 241 101
<< pdiffc >>
rect 35 309 69 343
rect 207 309 241 343
rect 207 377 241 411
rect 35 425 69 459
rect 207 445 241 479
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 80 131 110 199
rect 166 131 196 199
rect 27 199 110 265
rect 166 199 249 265
rect 80 265 110 297
rect 166 265 196 297
rect 80 497 110 523
rect 166 497 196 523
<< polycont >>
rect 37 215 71 249
rect 205 215 239 249
<< locali >>
rect 0 -17 276 17
rect 35 17 69 117
rect 207 17 241 117
rect 121 51 155 283
rect 21 215 87 249
rect 189 215 255 249
rect 35 283 155 317
rect 207 293 241 527
rect 35 317 69 475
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
flabel locali s 205 215 239 249 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 121 215 155 249 0 FreeSans 100 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
port 7 nsew ground bidirectional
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

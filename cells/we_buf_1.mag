magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 200
<< scnmos >>
rect 80 47 110 119
rect 166 47 196 119
<< scpmoshvt >>
rect 166 337 196 497
rect 80 397 110 497
<< ndiff >>
rect 27 47 80 119
rect 110 47 166 119
rect 196 47 249 119
<< pdiff >>
rect 125 337 166 397
rect 196 337 249 497
rect 27 397 80 497
rect 110 397 166 497
<< ndiffc >>
rect 121 63 155 97
rect 35 67 69 101
rect 207 67 241 101
<< pdiffc >>
rect 207 349 241 383
rect 35 409 69 443
rect 121 409 155 443
rect 207 425 241 459
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 80 119 110 134
rect 166 119 196 205
rect 21 134 110 164
rect 21 164 77 300
rect 120 205 196 259
rect 166 259 196 337
rect 21 300 110 330
rect 80 330 110 397
rect 80 497 110 523
rect 166 497 196 523
<< polycont >>
rect 33 215 67 249
rect 136 215 170 249
<< locali >>
rect 0 -17 276 17
rect 105 17 171 97
rect 35 51 69 147
rect 207 51 241 475
rect 35 147 170 181
rect 121 181 170 283
rect 17 215 83 249
rect 35 283 170 317
rect 35 317 69 459
rect 121 393 155 527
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
flabel locali s 33 215 67 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 207 215 241 249 0 FreeSans 100 0 0 0 Y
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

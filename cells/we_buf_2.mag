magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 200
<< scnmos >>
rect 79 47 109 177
rect 174 47 204 119
rect 258 47 288 119
<< scpmoshvt >>
rect 79 297 109 497
rect 174 337 204 497
rect 258 337 288 497
<< ndiff >>
rect 27 47 79 177
rect 109 47 174 119
rect 204 47 258 119
rect 288 47 340 119
rect 109 119 159 177
<< pdiff >>
rect 27 297 79 497
rect 109 297 159 337
rect 109 337 174 497
rect 204 337 258 497
rect 288 337 340 497
<< ndiffc >>
rect 119 63 153 97
rect 298 63 332 97
rect 35 67 69 101
rect 214 67 248 101
<< pdiffc >>
rect 35 309 69 343
rect 214 349 248 383
rect 119 367 153 401
rect 298 367 332 401
rect 35 425 69 459
rect 214 425 248 459
rect 119 435 153 469
rect 298 435 332 469
<< poly >>
rect 79 21 109 47
rect 174 21 204 47
rect 258 21 288 47
rect 174 119 204 199
rect 258 119 288 199
rect 79 177 109 199
rect 23 199 109 265
rect 174 199 288 265
rect 79 265 109 297
rect 174 265 204 337
rect 258 265 288 337
rect 79 497 109 523
rect 174 497 204 523
rect 258 497 288 523
<< polycont >>
rect 33 215 67 249
rect 214 215 248 249
<< locali >>
rect 0 -17 368 17
rect 119 17 153 113
rect 298 17 332 113
rect 35 51 69 147
rect 214 51 248 147
rect 35 147 153 181
rect 214 147 332 181
rect 119 181 153 215
rect 298 181 332 283
rect 17 215 83 249
rect 119 215 264 249
rect 119 249 153 283
rect 35 283 153 317
rect 214 283 332 317
rect 35 317 69 475
rect 214 317 248 475
rect 119 351 153 527
rect 298 351 332 527
rect 0 527 368 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 48
rect 0 496 368 592
<< labels >>
flabel locali s 33 215 67 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 298 215 332 249 0 FreeSans 100 0 0 0 Y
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
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 195 368 269
<< end >>

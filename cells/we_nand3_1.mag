magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 200
<< scnmos >>
rect 79 47 109 131
rect 175 47 205 131
rect 259 47 289 131
<< scpmoshvt >>
rect 79 297 109 497
rect 175 297 205 497
rect 259 297 289 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 175 131
rect 205 47 259 131
rect 289 47 341 131
<< pdiff >>
rect 27 297 79 497
rect 109 297 175 497
rect 205 297 259 497
rect 289 297 341 497
<< ndiffc >>
rect 35 72 69 106
rect 299 72 333 106
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 35 451 69 485
rect 125 315 159 349
rect 125 383 159 417
rect 125 451 159 485
rect 299 315 333 349
rect 299 383 333 417
rect 299 451 333 485
rect 215 383 249 417
rect 215 451 249 485
<< poly >>
rect 79 21 109 523
rect 175 21 205 523
rect 259 21 289 523
rect 21 199 109 265
rect 151 199 205 265
rect 259 199 341 265
<< polycont >>
rect 31 215 65 249
rect 161 215 195 249
rect 297 215 331 249
<< locali >>
rect 0 -17 368 17
rect 0 527 368 561
rect 31 199 65 265
rect 161 199 195 265
rect 297 199 331 265
rect 35 299 69 527
rect 215 367 249 527
rect 109 299 175 485
rect 283 299 349 485
rect 109 299 349 333
rect 229 72 263 333
rect 229 72 349 106
rect 35 17 69 122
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
flabel locali s 297 215 331 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 161 215 195 249 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 31 215 65 249 0 FreeSans 100 0 0 0 C
port 3 nsew signal input
flabel locali s 229 215 263 249 0 FreeSans 100 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 213 527 247 561 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 213 -17 247 17 0 FreeSans 100 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 213 400 247 434 0 FreeSans 100 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 213 170 247 190 0 FreeSans 100 0 0 0 VNB
port 8 nsew ground bidirectional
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

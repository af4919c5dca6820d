magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 0 552 200
<< scnmos >>
rect 83 47 113 169
rect 171 47 201 169
rect 279 47 309 169
rect 375 47 405 169
<< scpmoshvt >>
rect 83 297 113 497
rect 171 297 201 497
rect 279 297 309 497
rect 375 297 405 497
<< ndiff >>
rect 29 47 83 169
rect 113 47 171 169
rect 201 47 279 169
rect 309 47 375 169
rect 405 47 459 169
<< pdiff >>
rect 29 297 83 497
rect 113 297 171 497
rect 201 297 279 497
rect 309 297 375 497
rect 405 297 459 497
<< ndiffc >>
rect 37 59 71 93
rect 223 59 257 93
rect 417 59 451 93
rect 125 127 159 161
rect 325 127 359 161
<< pdiffc >>
rect 223 315 257 349
rect 223 383 257 417
rect 37 383 71 417
rect 37 451 71 485
rect 417 383 451 417
rect 417 451 451 485
<< poly >>
rect 83 21 113 47
rect 171 21 201 47
rect 279 21 309 47
rect 375 21 405 47
rect 83 169 113 297
rect 171 169 201 297
rect 279 169 309 297
rect 375 169 405 297
rect 47 199 113 265
rect 171 199 237 265
rect 279 199 333 265
rect 375 199 429 265
rect 83 497 113 523
rect 171 497 201 523
rect 279 497 309 523
rect 375 497 405 523
<< polycont >>
rect 57 215 91 249
rect 193 215 227 249
rect 289 215 323 249
rect 385 215 419 249
<< locali >>
rect 0 -17 552 17
rect 21 59 467 93
rect 125 127 159 333
rect 109 127 175 161
rect 125 299 257 333
rect 223 299 257 433
rect 300 127 384 161
rect 57 199 91 265
rect 193 199 227 265
rect 289 199 323 265
rect 385 199 419 265
rect 37 367 71 561
rect 417 367 451 561
rect 0 527 552 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 325 127 359 161
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
<< metal1 >>
rect 0 -48 552 48
rect 313 48 371 167
rect 0 496 552 592
<< labels >>
flabel locali s 193 215 227 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 57 215 91 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 289 215 323 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 385 215 419 249 0 FreeSans 100 0 0 0 B2
port 4 nsew signal input
flabel locali s 223 315 257 349 0 FreeSans 100 0 0 0 Y
port 5 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell s 213 170 247 190 0 FreeSans 100 0 0 0 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NPC 0 195 552 269
<< end >>

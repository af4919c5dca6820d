magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 0 552 200
<< scnmos >>
rect 83 47 113 131
rect 171 47 201 131
rect 259 47 289 131
rect 347 47 377 131
<< scpmoshvt >>
rect 83 297 113 497
rect 171 297 201 497
rect 259 297 289 497
rect 347 297 377 497
<< ndiff >>
rect 29 47 83 131
rect 113 47 171 131
rect 201 47 259 131
rect 289 47 347 131
rect 377 47 431 131
<< pdiff >>
rect 29 297 83 497
rect 113 297 171 497
rect 201 297 259 497
rect 289 297 347 497
rect 377 297 431 497
<< ndiffc >>
rect 125 55 159 89
rect 37 67 71 101
rect 213 67 247 101
rect 389 67 423 101
<< pdiffc >>
rect 213 315 247 349
rect 389 315 423 349
rect 37 383 71 417
rect 213 383 247 417
rect 301 383 335 417
rect 389 383 423 417
rect 37 451 71 485
rect 301 451 335 485
<< poly >>
rect 83 21 113 47
rect 171 21 201 47
rect 259 21 289 47
rect 347 21 377 47
rect 83 131 113 297
rect 171 131 201 297
rect 259 131 289 297
rect 347 131 377 297
rect 59 199 113 265
rect 155 199 209 265
rect 251 199 305 265
rect 347 199 401 265
rect 83 497 113 523
rect 171 497 201 523
rect 259 497 289 523
rect 347 497 377 523
<< polycont >>
rect 69 215 103 249
rect 165 215 199 249
rect 261 215 295 249
rect 357 215 391 249
<< locali >>
rect 0 -17 552 17
rect 109 0 175 89
rect 37 51 71 157
rect 213 51 247 157
rect 389 51 423 157
rect 37 123 247 157
rect 69 199 103 265
rect 165 199 199 265
rect 261 199 295 265
rect 333 199 391 265
rect 213 299 464 333
rect 389 123 464 157
rect 430 123 464 333
rect 213 299 247 433
rect 389 299 423 433
rect 37 367 71 561
rect 301 367 335 561
rect 0 527 552 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
<< metal1 >>
rect 0 -48 552 48
rect 0 496 552 592
<< labels >>
flabel locali s 165 215 199 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 69 215 103 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 261 215 295 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 357 215 391 249 0 FreeSans 100 0 0 0 C1
port 4 nsew signal input
flabel locali s 213 315 247 349 0 FreeSans 100 0 0 0 Y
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

magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 0 644 200
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 247 47 277 131
rect 331 47 361 131
rect 415 47 445 131
rect 525 47 555 131
<< scpmoshvt >>
rect 79 327 109 497
rect 163 297 193 497
rect 247 297 277 497
rect 331 327 361 497
rect 415 297 445 497
rect 499 297 529 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 163 131
rect 193 47 247 131
rect 277 47 331 131
rect 361 47 415 131
rect 445 47 525 131
rect 460 131 510 175
rect 555 47 607 131
<< pdiff >>
rect 27 327 79 497
rect 109 327 163 497
rect 124 297 163 327
rect 193 297 247 497
rect 277 327 331 497
rect 277 297 316 327
rect 361 327 415 497
rect 376 297 415 327
rect 445 297 499 497
rect 529 297 581 497
<< ndiffc >>
rect 35 77 69 111
rect 203 77 237 111
rect 371 77 405 111
rect 119 59 153 93
rect 287 59 321 93
rect 565 61 599 95
rect 468 129 502 163
<< pdiffc >>
rect 35 377 69 411
rect 371 377 405 411
rect 539 377 573 411
rect 203 451 237 485
rect 455 451 489 485
<< poly >>
rect 79 21 109 523
rect 163 21 193 523
rect 247 21 277 523
rect 331 21 361 523
rect 415 21 445 523
rect 499 199 529 523
rect 525 21 555 265
rect 21 199 109 265
rect 163 199 277 265
rect 319 199 373 265
rect 415 199 580 265
<< polycont >>
rect 31 215 65 249
rect 195 215 229 249
rect 329 215 363 249
rect 536 215 570 249
<< locali >>
rect 0 -17 644 17
rect 0 527 644 561
rect 31 199 65 265
rect 195 199 229 265
rect 329 199 363 265
rect 536 199 570 265
rect 31 265 65 333
rect 329 265 363 333
rect 31 299 363 333
rect 19 377 589 411
rect 187 445 253 527
rect 439 445 505 527
rect 452 129 518 163
rect 468 129 502 411
rect 35 61 69 161
rect 203 61 237 161
rect 371 61 405 161
rect 35 127 405 161
rect 371 61 615 95
rect 103 17 169 93
rect 271 17 337 93
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 48
rect 0 496 644 592
<< labels >>
flabel locali s 195 215 229 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 31 215 65 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 536 215 570 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 468 215 502 249 0 FreeSans 100 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 305 527 339 561 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 305 -17 339 17 0 FreeSans 100 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 305 400 339 434 0 FreeSans 100 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 305 170 339 190 0 FreeSans 100 0 0 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NPC 0 195 644 269
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 0 736 200
<< scnmos >>
rect 79 47 109 131
rect 175 47 205 131
rect 271 47 301 131
rect 367 47 397 131
rect 463 47 493 131
rect 559 47 589 131
<< scpmoshvt >>
rect 79 297 109 497
rect 175 297 205 497
rect 271 297 301 497
rect 367 297 397 497
rect 463 297 493 497
rect 559 297 589 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 175 131
rect 205 47 271 131
rect 301 47 367 131
rect 397 47 463 131
rect 493 47 559 131
rect 589 47 641 131
<< pdiff >>
rect 27 297 79 497
rect 109 297 175 497
rect 205 297 271 497
rect 301 297 367 497
rect 397 297 463 497
rect 493 297 559 497
rect 589 297 641 497
<< ndiffc >>
rect 35 77 69 111
rect 221 77 255 111
rect 413 77 447 111
rect 599 77 633 111
rect 125 59 159 93
rect 317 59 351 93
rect 509 59 543 93
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 599 315 633 349
rect 599 383 633 417
rect 317 451 351 485
<< poly >>
rect 79 21 109 523
rect 175 21 205 523
rect 271 21 301 523
rect 367 21 397 523
rect 463 21 493 523
rect 559 21 589 523
rect 75 199 129 265
rect 171 199 225 265
rect 267 199 401 265
rect 449 199 503 265
rect 555 199 609 265
<< polycont >>
rect 85 215 119 249
rect 181 215 215 249
rect 317 215 351 249
rect 459 215 493 249
rect 565 215 599 249
<< locali >>
rect 0 -17 736 17
rect 0 527 736 561
rect 85 199 119 265
rect 181 199 215 265
rect 317 199 351 265
rect 459 199 493 265
rect 565 199 599 265
rect 103 199 137 401
rect 531 199 565 401
rect 103 367 565 401
rect 181 265 215 333
rect 459 265 493 333
rect 181 299 493 333
rect 35 61 69 161
rect 221 61 255 161
rect 413 61 447 161
rect 599 61 633 161
rect 35 127 633 161
rect 35 299 69 433
rect 599 299 633 433
rect 17 61 51 333
rect 633 61 667 333
rect 317 435 351 527
rect 109 17 175 93
rect 301 17 367 93
rect 493 17 559 93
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
rect 673 -17 707 17
rect 673 527 707 561
<< metal1 >>
rect 0 -48 736 48
rect 0 496 736 592
<< labels >>
flabel locali s 85 215 119 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 181 215 215 249 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 317 215 351 249 0 FreeSans 100 0 0 0 C
port 3 nsew signal input
flabel locali s 17 215 51 249 0 FreeSans 100 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 397 527 431 561 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 397 -17 431 17 0 FreeSans 100 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 397 400 431 434 0 FreeSans 100 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 397 170 431 190 0 FreeSans 100 0 0 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NPC 0 195 736 269
<< end >>

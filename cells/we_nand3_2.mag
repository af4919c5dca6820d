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
rect 423 47 453 131
rect 519 47 549 131
rect 615 47 645 131
<< scpmoshvt >>
rect 79 297 109 497
rect 175 297 205 497
rect 271 297 301 497
rect 423 297 453 497
rect 519 297 549 497
rect 615 297 645 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 175 131
rect 205 47 271 131
rect 301 47 423 131
rect 453 47 519 131
rect 549 47 615 131
rect 645 47 697 131
<< pdiff >>
rect 27 297 79 497
rect 109 297 175 497
rect 205 297 271 497
rect 301 297 423 497
rect 453 297 519 497
rect 549 297 615 497
rect 645 297 697 497
<< ndiffc >>
rect 35 77 69 111
rect 345 59 379 93
rect 655 77 689 111
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 35 451 69 485
rect 655 315 689 349
rect 655 383 689 417
rect 655 451 689 485
rect 221 383 255 417
rect 221 451 255 485
rect 469 383 503 417
rect 469 451 503 485
rect 125 451 159 485
rect 311 451 345 485
rect 379 451 413 485
rect 565 451 599 485
<< poly >>
rect 79 21 109 523
rect 175 21 205 523
rect 271 21 301 523
rect 423 21 453 523
rect 519 21 549 523
rect 615 21 645 523
rect 75 199 129 265
rect 171 199 225 265
rect 267 199 457 265
rect 499 199 553 265
rect 595 199 649 265
<< polycont >>
rect 85 215 119 249
rect 181 215 215 249
rect 345 215 379 249
rect 509 215 543 249
rect 605 215 639 249
<< locali >>
rect 0 -17 736 17
rect 0 527 736 561
rect 85 199 119 265
rect 181 199 215 265
rect 345 199 379 265
rect 509 199 543 265
rect 605 199 639 265
rect 103 127 137 265
rect 587 127 621 265
rect 103 127 621 161
rect 181 265 215 333
rect 509 265 543 333
rect 181 299 543 333
rect 19 299 85 485
rect 205 367 271 485
rect 453 367 519 485
rect 639 299 705 485
rect 19 367 705 401
rect 17 61 51 333
rect 35 61 69 127
rect 673 61 707 333
rect 655 61 689 127
rect 125 435 159 527
rect 311 435 413 527
rect 565 435 599 527
rect 329 17 395 93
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
flabel locali s 345 215 379 249 0 FreeSans 100 0 0 0 C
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

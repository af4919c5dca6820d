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
rect 175 47 205 131
rect 259 47 289 131
rect 343 47 373 131
rect 429 47 459 131
rect 513 47 543 131
<< scpmoshvt >>
rect 79 297 109 497
rect 175 297 205 497
rect 259 297 289 497
rect 343 297 373 497
rect 429 297 459 497
rect 513 297 543 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 175 131
rect 205 47 259 131
rect 289 47 343 131
rect 373 47 429 131
rect 459 47 513 131
rect 543 47 595 131
<< pdiff >>
rect 27 297 79 497
rect 109 297 175 497
rect 205 297 259 497
rect 289 297 343 497
rect 373 297 429 497
rect 459 297 513 497
rect 543 297 595 497
<< ndiffc >>
rect 35 59 69 93
rect 383 59 417 93
rect 553 59 587 93
rect 215 77 249 111
rect 469 77 503 111
<< pdiffc >>
rect 35 377 69 411
rect 215 377 249 411
rect 383 377 417 411
rect 553 377 587 411
rect 125 451 159 485
rect 299 451 333 485
rect 469 309 503 343
<< poly >>
rect 79 21 109 523
rect 175 21 205 523
rect 259 21 289 523
rect 343 21 373 523
rect 429 21 459 523
rect 513 21 543 523
rect 21 199 109 265
rect 175 199 289 265
rect 333 199 387 265
rect 429 199 581 265
<< polycont >>
rect 31 215 65 249
rect 201 215 235 249
rect 343 215 377 249
rect 537 215 571 249
<< locali >>
rect 0 -17 644 17
rect 0 527 644 561
rect 31 199 65 265
rect 201 199 235 265
rect 343 199 377 265
rect 537 199 571 265
rect 31 265 65 333
rect 343 265 377 333
rect 31 299 377 333
rect 19 377 603 411
rect 109 445 175 527
rect 283 445 349 527
rect 453 309 519 343
rect 469 127 503 343
rect 215 61 249 161
rect 469 61 503 161
rect 215 127 503 161
rect 19 17 85 93
rect 367 17 433 93
rect 537 17 603 93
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
flabel locali s 201 215 235 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 31 215 65 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 537 215 571 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 469 215 503 249 0 FreeSans 100 0 0 0 Y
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

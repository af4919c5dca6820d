magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 0 828 200
<< scnmos >>
rect 91 47 121 131
rect 179 47 209 131
rect 267 47 297 131
rect 355 47 385 131
rect 443 47 473 131
rect 531 47 561 131
rect 619 47 649 131
rect 707 47 737 131
<< scpmoshvt >>
rect 91 297 121 497
rect 179 297 209 497
rect 267 297 297 497
rect 355 297 385 497
rect 443 297 473 497
rect 531 297 561 497
rect 619 297 649 497
rect 707 297 737 497
<< ndiff >>
rect 37 47 91 131
rect 121 47 179 131
rect 209 47 267 131
rect 297 47 355 131
rect 385 47 443 131
rect 473 47 531 131
rect 561 47 619 131
rect 649 47 707 131
rect 737 47 791 131
<< pdiff >>
rect 37 297 91 497
rect 121 297 179 497
rect 209 297 267 497
rect 297 297 355 497
rect 385 297 443 497
rect 473 297 531 497
rect 561 297 619 497
rect 649 297 707 497
rect 737 297 791 497
<< ndiffc >>
rect 221 55 255 89
rect 573 55 607 89
rect 45 67 79 101
rect 397 67 431 101
rect 749 67 783 101
<< pdiffc >>
rect 45 315 79 349
rect 221 315 255 349
rect 397 315 431 349
rect 573 315 607 349
rect 749 315 783 349
rect 45 383 79 417
rect 133 383 167 417
rect 221 383 255 417
rect 309 383 343 417
rect 397 383 431 417
rect 485 383 519 417
rect 661 383 695 417
rect 133 451 167 485
rect 309 451 343 485
rect 485 451 519 485
rect 661 451 695 485
<< poly >>
rect 91 21 121 47
rect 179 21 209 47
rect 267 21 297 47
rect 355 21 385 47
rect 443 21 473 47
rect 531 21 561 47
rect 619 21 649 47
rect 707 21 737 47
rect 91 131 121 297
rect 179 131 209 297
rect 267 131 297 297
rect 355 131 385 297
rect 443 131 473 297
rect 531 131 561 297
rect 619 131 649 297
rect 707 131 737 297
rect 67 199 121 265
rect 179 199 297 265
rect 339 199 393 265
rect 435 199 489 265
rect 531 199 649 265
rect 691 199 745 265
rect 91 497 121 523
rect 179 497 209 523
rect 267 497 297 523
rect 355 497 385 523
rect 443 497 473 523
rect 531 497 561 523
rect 619 497 649 523
rect 707 497 737 523
<< polycont >>
rect 77 215 111 249
rect 221 215 255 249
rect 349 215 383 249
rect 445 215 479 249
rect 573 215 607 249
rect 701 215 735 249
<< locali >>
rect 0 -17 828 17
rect 205 0 271 89
rect 557 0 623 89
rect 45 51 79 157
rect 397 51 431 157
rect 749 51 783 157
rect 45 123 783 157
rect 77 199 111 265
rect 221 199 255 265
rect 349 199 383 265
rect 445 199 479 265
rect 573 199 607 265
rect 701 199 735 265
rect 45 299 783 333
rect 45 299 79 433
rect 221 299 255 433
rect 397 299 431 433
rect 573 299 607 365
rect 749 299 783 365
rect 133 367 167 561
rect 309 367 343 561
rect 469 383 535 485
rect 645 383 711 485
rect 485 399 811 433
rect 0 527 828 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 749 82 783 116
rect 77 215 111 249
rect 349 215 383 249
rect 445 215 479 249
rect 701 215 735 249
rect 774 399 808 433
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
<< metal1 >>
rect 0 -48 828 48
rect 737 76 814 122
rect 786 76 814 445
rect 71 203 117 261
rect 71 203 99 468
rect 343 203 389 261
rect 343 203 371 468
rect 439 203 485 261
rect 439 203 467 468
rect 695 203 741 261
rect 695 203 723 468
rect 768 387 814 445
rect 71 420 371 468
rect 439 420 723 468
rect 0 496 828 592
<< labels >>
flabel locali s 77 215 111 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 221 215 255 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 445 215 479 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 573 215 607 249 0 FreeSans 100 0 0 0 B2
port 4 nsew signal input
flabel locali s 485 420 519 454 0 FreeSans 100 0 0 0 Y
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
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_NPC 0 195 828 269
<< end >>

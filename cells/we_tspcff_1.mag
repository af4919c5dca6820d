magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 0 1288 200
<< scnmos >>
rect 80 47 110 131
rect 172 47 202 131
rect 305 47 335 131
rect 391 47 421 131
rect 619 47 649 131
rect 814 47 844 131
rect 906 47 936 131
rect 1042 47 1072 131
rect 1178 47 1208 131
<< scpmoshvt >>
rect 80 413 110 497
rect 172 413 202 497
rect 391 369 421 497
rect 483 369 513 497
rect 619 369 649 497
rect 814 413 844 497
rect 906 413 936 497
rect 1178 369 1208 497
<< ndiff >>
rect 27 47 80 131
rect 110 47 172 131
rect 202 47 305 131
rect 335 47 391 131
rect 421 47 619 131
rect 649 47 814 131
rect 844 47 906 131
rect 936 47 1042 131
rect 1072 47 1178 131
rect 1208 47 1261 131
<< pdiff >>
rect 27 413 80 497
rect 110 413 172 497
rect 202 413 277 497
rect 334 369 391 497
rect 421 369 483 497
rect 513 369 619 497
rect 649 369 706 497
rect 760 413 814 497
rect 844 413 906 497
rect 936 413 1014 497
rect 1100 369 1178 497
rect 1208 369 1261 497
<< ndiffc >>
rect 35 72 69 106
rect 126 72 160 106
rect 346 72 380 106
rect 549 72 583 106
rect 744 72 778 106
rect 855 72 889 106
rect 972 72 1006 106
rect 1108 72 1142 106
rect 1219 72 1253 106
<< pdiffc >>
rect 35 441 69 475
rect 235 441 269 475
rect 346 455 380 489
rect 432 455 466 489
rect 549 377 583 411
rect 660 455 694 489
rect 768 441 802 475
rect 855 441 889 475
rect 972 441 1006 475
rect 1108 441 1142 475
rect 1219 441 1253 475
<< poly >>
rect 80 21 110 523
rect 68 267 122 333
rect 172 21 202 523
rect 152 159 206 225
rect 305 21 335 333
rect 293 267 347 333
rect 391 21 421 523
rect 379 159 433 225
rect 483 267 513 523
rect 471 267 525 333
rect 619 21 649 523
rect 607 159 661 225
rect 814 21 844 523
rect 802 159 856 225
rect 906 21 936 523
rect 894 267 948 333
rect 1042 21 1072 225
rect 1030 159 1084 225
rect 1178 21 1208 523
rect 1166 267 1220 333
<< polycont >>
rect 78 283 112 317
rect 162 175 196 209
rect 303 283 337 317
rect 389 175 423 209
rect 481 283 515 317
rect 617 175 651 209
rect 812 175 846 209
rect 904 283 938 317
rect 1040 175 1074 209
rect 1176 283 1210 317
<< locali >>
rect 0 -17 1288 17
rect 0 527 1288 561
rect 35 17 69 122
rect 346 17 380 122
rect 855 17 889 122
rect 1219 17 1253 122
rect 35 425 69 527
rect 346 439 380 527
rect 855 425 889 527
rect 1219 425 1253 527
rect 110 72 269 106
rect 235 72 269 491
rect 235 159 423 225
rect 29 267 112 333
rect 162 159 201 340
rect 303 267 337 333
rect 481 56 515 333
rect 549 56 583 417
rect 533 377 599 411
rect 416 455 710 489
rect 617 159 651 225
rect 1040 159 1074 225
rect 744 56 778 475
rect 744 441 818 475
rect 744 267 938 333
rect 972 56 1006 491
rect 812 159 1006 225
rect 1108 56 1142 491
rect 1176 267 1210 333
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
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 162 175 196 209
rect 617 175 651 209
rect 1040 175 1074 209
rect 303 283 337 317
rect 549 383 583 417
rect 1176 283 1210 317
rect 481 82 515 116
rect 1108 82 1142 116
<< metal1 >>
rect 0 -48 1288 48
rect 0 496 1288 592
rect 150 169 1086 215
rect 291 277 595 323
rect 537 277 595 423
rect 537 377 1222 423
rect 1164 277 1222 423
rect 469 76 1154 122
<< labels >>
flabel locali s 29 289 63 323 0 FreeSans 100 0 0 0 D
port 1 nsew signal input
flabel locali s 167 289 201 323 0 FreeSans 100 0 0 0 CLK
port 2 nsew signal input
flabel locali s 857 289 891 323 0 FreeSans 100 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
port 7 nsew ground bidirectional
flabel locali s 235 300 269 334 0 FreeSans 100 0 0 0 r
flabel locali s 549 300 583 334 0 FreeSans 100 0 0 0 m
flabel locali s 1108 300 1142 334 0 FreeSans 100 0 0 0 mb
flabel locali s 972 300 1006 334 0 FreeSans 100 0 0 0 qb
flabel locali s 600 455 634 489 0 FreeSans 100 0 0 0 na
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NPC 0 195 1288 269
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 0 1380 200
<< scnmos >>
rect 80 47 110 131
rect 172 47 202 131
rect 338 47 368 131
rect 424 47 454 131
rect 652 47 682 131
rect 875 47 905 131
rect 967 47 997 131
rect 1103 47 1133 131
rect 1239 47 1269 131
<< scpmoshvt >>
rect 80 413 110 497
rect 172 413 202 497
rect 424 369 454 497
rect 516 369 546 497
rect 652 369 682 497
rect 875 413 905 497
rect 967 413 997 497
rect 1239 413 1269 497
<< ndiff >>
rect 27 47 80 131
rect 110 47 172 131
rect 202 47 338 131
rect 368 47 424 131
rect 454 47 652 131
rect 682 47 875 131
rect 905 47 967 131
rect 997 47 1103 131
rect 1133 47 1239 131
rect 1269 47 1322 131
<< pdiff >>
rect 27 413 80 497
rect 110 413 172 497
rect 202 413 299 497
rect 367 369 424 497
rect 454 369 516 497
rect 546 369 652 497
rect 682 369 739 497
rect 793 413 875 497
rect 905 413 967 497
rect 997 413 1079 497
rect 1157 413 1239 497
rect 1269 413 1326 497
<< ndiffc >>
rect 35 72 69 106
rect 126 72 160 106
rect 379 72 413 106
rect 582 72 616 106
rect 805 72 839 106
rect 916 72 950 106
rect 1033 72 1067 106
rect 1169 72 1203 106
rect 1280 72 1314 106
<< pdiffc >>
rect 35 441 69 475
rect 253 441 287 475
rect 379 455 413 489
rect 465 455 499 489
rect 582 377 616 411
rect 693 455 727 489
rect 805 441 839 475
rect 916 441 950 475
rect 1033 441 1067 475
rect 1169 441 1203 475
rect 1280 455 1314 489
<< poly >>
rect 80 21 110 523
rect 68 267 122 333
rect 172 21 202 523
rect 160 159 214 225
rect 338 21 368 333
rect 326 267 380 333
rect 424 21 454 523
rect 412 159 466 225
rect 516 267 546 523
rect 504 267 558 333
rect 652 21 682 523
rect 640 159 694 225
rect 875 21 905 523
rect 863 159 917 225
rect 967 21 997 523
rect 955 267 1009 333
rect 1103 21 1133 225
rect 1091 159 1145 225
rect 1239 21 1269 523
rect 1227 267 1281 333
<< polycont >>
rect 78 283 112 317
rect 170 175 204 209
rect 336 283 370 317
rect 422 175 456 209
rect 514 283 548 317
rect 650 175 684 209
rect 873 175 907 209
rect 965 283 999 317
rect 1101 175 1135 209
rect 1237 283 1271 317
<< locali >>
rect 0 -17 1380 17
rect 0 527 1380 561
rect 35 17 69 122
rect 379 17 413 122
rect 916 17 950 122
rect 1280 17 1314 122
rect 35 425 69 527
rect 379 439 413 527
rect 916 425 950 527
rect 1264 455 1330 489
rect 1280 489 1314 527
rect 110 72 287 106
rect 253 72 287 491
rect 253 159 456 225
rect 29 267 112 333
rect 167 159 204 340
rect 336 267 370 333
rect 514 56 548 333
rect 582 56 616 411
rect 566 377 632 411
rect 449 455 743 489
rect 650 159 684 225
rect 1101 159 1135 225
rect 805 56 839 491
rect 805 267 999 333
rect 1033 56 1067 491
rect 873 159 1067 225
rect 1169 56 1203 491
rect 1237 267 1271 411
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
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 170 175 204 209
rect 650 175 684 209
rect 1101 175 1135 209
rect 336 283 370 317
rect 582 377 616 411
rect 1237 377 1271 411
rect 514 82 548 116
rect 1169 82 1203 116
<< metal1 >>
rect 0 -48 1380 48
rect 0 496 1380 592
rect 158 169 1147 215
rect 324 277 628 323
rect 570 277 628 417
rect 570 371 1283 417
rect 502 76 1215 122
<< labels >>
flabel locali s 29 289 63 323 0 FreeSans 100 0 0 0 D
port 1 nsew signal input
flabel locali s 167 289 204 323 0 FreeSans 100 0 0 0 CLK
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
flabel locali s 253 300 287 334 0 FreeSans 100 0 0 0 r
flabel locali s 582 300 616 334 0 FreeSans 100 0 0 0 m
flabel locali s 1169 300 1203 334 0 FreeSans 100 0 0 0 mb
flabel locali s 1033 300 1067 334 0 FreeSans 100 0 0 0 qb
flabel locali s 600 455 634 489 0 FreeSans 100 0 0 0 na
<< properties >>
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 271 1380 582
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 0 195 1380 269
<< end >>

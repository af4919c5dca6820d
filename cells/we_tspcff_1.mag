magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 0 1288 200
<< scnmos >>
rect 80 47 110 175
rect 215 47 245 175
rect 322 47 352 131
rect 512 47 542 175
rect 632 47 732 131
rect 835 47 865 131
rect 931 47 961 131
rect 1035 47 1065 131
rect 1131 47 1161 131
<< scpmoshvt >>
rect 80 297 110 497
rect 215 413 245 497
rect 322 413 352 497
rect 512 369 542 497
rect 632 413 702 497
rect 931 413 961 497
rect 1035 413 1065 497
rect 1131 413 1161 497
<< ndiff >>
rect 27 47 80 175
rect 110 47 215 175
rect 245 47 295 175
rect 245 47 322 131
rect 352 47 405 131
rect 459 47 512 175
rect 542 47 592 175
rect 542 47 632 131
rect 732 47 835 131
rect 865 47 931 131
rect 961 47 1035 131
rect 1065 47 1131 131
rect 1161 47 1248 131
<< pdiff >>
rect 27 297 80 497
rect 110 297 160 497
rect 110 413 215 497
rect 245 413 322 497
rect 352 413 512 497
rect 455 369 512 497
rect 542 369 592 497
rect 542 413 632 497
rect 702 413 931 497
rect 961 413 1035 497
rect 1065 413 1131 497
rect 1161 413 1248 497
<< ndiffc >>
rect 35 72 69 106
rect 160 72 194 106
rect 363 72 397 106
rect 467 72 501 106
rect 575 72 609 106
rect 749 72 783 106
rect 989 72 1023 106
rect 1206 72 1240 106
rect 277 72 311 106
<< pdiffc >>
rect 35 441 69 475
rect 35 321 69 355
rect 150 441 184 475
rect 467 441 501 475
rect 575 441 609 475
rect 749 441 783 475
rect 989 441 1023 475
rect 1206 441 1240 475
<< poly >>
rect 80 21 110 523
rect 80 199 158 265
rect 215 21 245 523
rect 203 267 257 333
rect 322 21 352 523
rect 322 199 400 265
rect 512 21 542 523
rect 512 267 590 333
rect 632 21 732 157
rect 632 150 702 523
rect 630 150 684 225
rect 835 21 865 225
rect 823 159 877 225
rect 931 21 961 523
rect 919 267 973 333
rect 1035 21 1065 523
rect 1023 267 1077 333
rect 1131 267 1161 523
rect 1119 267 1173 333
rect 1131 21 1161 225
rect 1119 159 1173 225
<< polycont >>
rect 114 215 148 249
rect 213 283 247 317
rect 356 215 390 249
rect 546 283 580 317
rect 640 175 674 209
rect 833 175 867 209
rect 929 283 963 317
rect 1033 283 1067 317
rect 1129 283 1163 317
rect 1129 175 1163 209
<< locali >>
rect 0 -17 1288 17
rect 0 527 1288 561
rect 35 56 69 491
rect 160 -17 194 122
rect 363 -17 397 122
rect 989 -17 1023 122
rect 150 425 184 561
rect 575 425 609 561
rect 989 425 1023 561
rect 277 56 311 122
rect 575 56 609 122
rect 467 56 501 491
rect 749 56 783 491
rect 1206 56 1240 491
rect 106 156 156 265
rect 213 267 247 403
rect 348 199 398 265
rect 538 267 588 333
rect 632 156 682 225
rect 825 159 875 225
rect 833 82 867 225
rect 929 267 963 403
rect 1025 267 1075 333
rect 1129 267 1163 403
rect 1121 156 1171 225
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
rect 35 230 69 264
rect 356 230 390 264
rect 114 156 148 190
rect 467 156 501 190
rect 640 156 674 190
rect 277 82 311 116
rect 575 82 609 116
rect 546 283 580 317
rect 749 283 783 317
rect 749 156 783 190
rect 1129 156 1163 190
rect 833 82 867 116
rect 1206 82 1240 116
rect 213 363 247 397
rect 929 363 963 397
rect 1129 363 1163 397
<< metal1 >>
rect 23 224 402 270
rect 102 150 686 196
rect 250 76 621 122
rect 534 271 789 329
rect 737 150 1175 196
rect 821 76 1252 122
rect 201 357 1175 403
rect 0 -48 1288 48
rect 0 496 1288 592
<< labels >>
flabel locali s 35 300 69 334 0 FreeSans 100 0 0 0 Q
port 3 nsew signal output
flabel locali s 1018 283 1052 317 0 FreeSans 100 0 0 0 D
port 1 nsew signal input
flabel locali s 914 283 948 317 0 FreeSans 100 0 0 0 CLK
port 2 nsew signal input
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
port 7 nsew ground bidirectional
flabel locali s 1206 200 1240 234 0 FreeSans 100 0 0 0 r
flabel locali s 749 200 783 234 0 FreeSans 100 0 0 0 m
flabel locali s 467 300 501 334 0 FreeSans 100 0 0 0 qb
flabel locali s 277 56 311 90 0 FreeSans 100 0 0 0 ns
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

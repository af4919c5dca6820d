magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 0 1656 200
<< scnmos >>
rect 835 47 865 175
rect 931 47 1131 131
rect 1227 47 1427 131
rect 1515 47 1545 175
rect 80 47 110 175
rect 215 47 245 175
rect 322 47 352 131
rect 512 47 542 175
rect 632 47 732 131
<< scpmoshvt >>
rect 931 413 961 497
rect 1301 369 1331 497
rect 1397 369 1427 497
rect 80 297 110 497
rect 215 413 245 497
rect 322 413 352 497
rect 512 369 542 497
rect 632 413 832 497
<< ndiff >>
rect 732 47 835 131
rect 785 47 835 175
rect 865 47 915 175
rect 865 47 931 131
rect 1131 47 1227 131
rect 1427 47 1515 131
rect 1465 47 1515 175
rect 1545 47 1616 175
rect 27 47 80 175
rect 110 47 215 175
rect 245 47 295 175
rect 245 47 322 131
rect 352 47 405 131
rect 459 47 512 175
rect 542 47 592 175
rect 542 47 632 131
<< pdiff >>
rect 832 413 931 497
rect 961 413 1070 497
rect 1180 369 1301 497
rect 1331 369 1397 497
rect 1427 369 1501 497
rect 27 297 80 497
rect 110 297 160 497
rect 110 413 215 497
rect 245 413 322 497
rect 352 413 512 497
rect 455 369 512 497
rect 542 369 592 497
rect 542 413 632 497
<< ndiffc >>
rect 749 72 783 106
rect 881 72 915 106
rect 1163 72 1197 106
rect 1455 72 1489 106
rect 1566 72 1600 106
rect 35 72 69 106
rect 160 72 194 106
rect 363 72 397 106
rect 467 72 501 106
rect 575 72 609 106
rect 277 72 311 106
<< pdiffc >>
rect 850 441 884 475
rect 1017 441 1051 475
rect 1200 441 1234 475
rect 1443 441 1477 475
rect 35 441 69 475
rect 35 321 69 355
rect 150 441 184 475
rect 467 441 501 475
rect 575 441 609 475
<< poly >>
rect 1227 21 1427 157
rect 632 387 832 523
rect 835 21 865 333
rect 823 267 877 333
rect 931 267 961 523
rect 919 267 973 333
rect 931 21 1131 157
rect 1064 157 1130 265
rect 1301 267 1331 523
rect 1289 267 1343 333
rect 1397 21 1427 523
rect 1385 267 1439 333
rect 1515 21 1545 333
rect 1503 267 1557 333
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
<< polycont >>
rect 833 283 867 317
rect 929 283 963 317
rect 1080 215 1114 249
rect 1299 283 1333 317
rect 1395 283 1429 317
rect 1513 283 1547 317
rect 114 215 148 249
rect 213 283 247 317
rect 356 215 390 249
rect 546 283 580 317
rect 640 175 674 209
<< locali >>
rect 850 425 884 491
rect 749 457 884 491
rect 0 -17 1656 17
rect 0 527 1656 561
rect 749 56 783 491
rect 881 56 915 122
rect 1566 56 1600 122
rect 825 267 875 333
rect 929 267 963 403
rect 1291 267 1341 403
rect 1513 267 1547 403
rect 1072 148 1122 265
rect 1200 56 1234 491
rect 1163 56 1234 122
rect 1387 267 1437 333
rect 1455 -17 1489 122
rect 1017 425 1051 561
rect 1443 425 1477 561
rect 35 56 69 491
rect 160 -17 194 122
rect 363 -17 397 122
rect 150 425 184 561
rect 575 425 609 561
rect 277 56 311 122
rect 575 56 609 122
rect 467 56 501 491
rect 106 156 156 265
rect 213 267 247 403
rect 348 199 398 265
rect 538 267 588 333
rect 632 156 682 225
<< viali >>
rect 749 156 783 190
rect 749 283 783 317
rect 881 82 915 116
rect 1566 82 1600 116
rect 1080 156 1114 190
rect 833 283 867 317
rect 1200 283 1234 317
rect 929 363 963 397
rect 1299 363 1333 397
rect 1513 363 1547 397
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1501 -17 1535 17
rect 1501 527 1535 561
rect 1593 -17 1627 17
rect 1593 527 1627 561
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
rect 213 363 247 397
<< metal1 >>
rect 737 150 1126 196
rect 869 76 1612 122
rect 821 271 1246 329
rect 201 357 1559 403
rect 0 -48 1656 48
rect 0 496 1656 592
rect 23 224 402 270
rect 102 150 686 196
rect 250 76 621 122
rect 534 271 789 329
<< labels >>
flabel locali s 35 300 69 334 0 FreeSans 100 0 0 0 Q
port 3 nsew signal output
flabel locali s 1395 283 1429 317 0 FreeSans 100 0 0 0 D
port 1 nsew signal input
flabel locali s 929 300 963 334 0 FreeSans 100 0 0 0 CLK
port 2 nsew signal input
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_HVTP 0 250 1656 544
string MASKHINTS_NPC 0 195 1656 269
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797392092
<< checkpaint >>
rect -1298 -1308 2770 1852
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 0 1472 200
<< scnmos >>
rect 79 47 109 119
rect 174 47 204 119
rect 299 47 329 119
rect 409 47 439 119
rect 519 47 549 119
rect 615 47 645 119
rect 739 47 769 119
rect 849 47 879 119
rect 959 47 989 119
rect 1055 47 1085 119
rect 1257 47 1287 131
rect 1352 47 1382 177
<< scpmoshvt >>
rect 79 369 109 497
rect 174 413 204 497
rect 299 413 329 497
rect 409 413 439 497
rect 519 413 549 497
rect 615 413 645 497
rect 739 413 769 497
rect 849 413 879 497
rect 959 413 989 497
rect 1055 369 1085 497
rect 1257 369 1287 497
rect 1352 297 1382 497
<< ndiff >>
rect 1302 131 1352 177
rect 27 102 79 119
rect 27 68 35 102
rect 69 68 79 102
rect 27 47 79 68
rect 109 102 174 119
rect 109 68 119 102
rect 153 68 174 102
rect 109 47 174 68
rect 204 102 299 119
rect 204 68 229 102
rect 263 68 299 102
rect 204 47 299 68
rect 329 102 409 119
rect 329 68 365 102
rect 399 68 409 102
rect 329 47 409 68
rect 439 47 519 119
rect 549 102 615 119
rect 549 68 559 102
rect 593 68 615 102
rect 549 47 615 68
rect 645 102 739 119
rect 645 68 669 102
rect 703 68 739 102
rect 645 47 739 68
rect 769 102 849 119
rect 769 68 805 102
rect 839 68 849 102
rect 769 47 849 68
rect 879 47 959 119
rect 989 102 1055 119
rect 989 68 999 102
rect 1033 68 1055 102
rect 989 47 1055 68
rect 1085 102 1151 119
rect 1085 68 1109 102
rect 1143 68 1151 102
rect 1085 47 1151 68
rect 1205 102 1257 131
rect 1205 68 1213 102
rect 1247 68 1257 102
rect 1205 47 1257 68
rect 1287 102 1352 131
rect 1287 68 1297 102
rect 1331 68 1352 102
rect 1287 47 1352 68
rect 1382 102 1434 177
rect 1382 68 1392 102
rect 1426 68 1434 102
rect 1382 47 1434 68
<< pdiff >>
rect 27 450 79 497
rect 27 416 35 450
rect 69 416 79 450
rect 27 369 79 416
rect 109 472 174 497
rect 109 438 119 472
rect 153 438 174 472
rect 109 413 174 438
rect 204 472 299 497
rect 204 438 229 472
rect 263 438 299 472
rect 204 413 299 438
rect 329 472 409 497
rect 329 438 365 472
rect 399 438 409 472
rect 329 413 409 438
rect 439 413 519 497
rect 549 472 615 497
rect 549 438 559 472
rect 593 438 615 472
rect 549 413 615 438
rect 645 472 739 497
rect 645 438 669 472
rect 703 438 739 472
rect 645 413 739 438
rect 769 472 849 497
rect 769 438 805 472
rect 839 438 849 472
rect 769 413 849 438
rect 879 413 959 497
rect 989 472 1055 497
rect 989 438 999 472
rect 1033 438 1055 472
rect 989 413 1055 438
rect 109 369 159 413
rect 1004 369 1055 413
rect 1085 450 1151 497
rect 1085 416 1109 450
rect 1143 416 1151 450
rect 1085 369 1151 416
rect 1205 450 1257 497
rect 1205 416 1213 450
rect 1247 416 1257 450
rect 1205 369 1257 416
rect 1287 450 1352 497
rect 1287 416 1297 450
rect 1331 416 1352 450
rect 1287 369 1352 416
rect 1302 297 1352 369
rect 1382 464 1434 497
rect 1382 430 1392 464
rect 1426 430 1434 464
rect 1382 364 1434 430
rect 1382 330 1392 364
rect 1426 330 1434 364
rect 1382 297 1434 330
<< ndiffc >>
rect 35 68 69 102
rect 119 68 153 102
rect 229 68 263 102
rect 365 68 399 102
rect 559 68 593 102
rect 669 68 703 102
rect 805 68 839 102
rect 999 68 1033 102
rect 1109 68 1143 102
rect 1213 68 1247 102
rect 1297 68 1331 102
rect 1392 68 1426 102
<< pdiffc >>
rect 35 416 69 450
rect 119 438 153 472
rect 229 438 263 472
rect 365 438 399 472
rect 559 438 593 472
rect 669 438 703 472
rect 805 438 839 472
rect 999 438 1033 472
rect 1109 416 1143 450
rect 1213 416 1247 450
rect 1297 416 1331 450
rect 1392 430 1426 464
rect 1392 330 1426 364
<< poly >>
rect 79 497 109 523
rect 174 497 204 523
rect 299 497 329 523
rect 409 497 439 523
rect 519 497 549 523
rect 615 497 645 523
rect 739 497 769 523
rect 849 497 879 523
rect 959 497 989 523
rect 1055 497 1085 523
rect 1257 497 1287 523
rect 1352 497 1382 523
rect 79 207 109 369
rect 174 315 204 413
rect 299 315 329 413
rect 409 315 439 413
rect 151 299 205 315
rect 151 265 161 299
rect 195 265 205 299
rect 151 249 205 265
rect 287 299 341 315
rect 287 265 297 299
rect 331 265 341 299
rect 287 249 341 265
rect 409 299 477 315
rect 409 265 433 299
rect 467 265 477 299
rect 409 249 477 265
rect 67 191 121 207
rect 67 157 77 191
rect 111 157 121 191
rect 67 141 121 157
rect 79 119 109 141
rect 174 119 204 249
rect 519 207 549 413
rect 615 315 645 413
rect 739 315 769 413
rect 849 315 879 413
rect 591 299 645 315
rect 591 265 601 299
rect 635 265 645 299
rect 591 249 645 265
rect 727 299 781 315
rect 727 265 737 299
rect 771 265 781 299
rect 727 249 781 265
rect 849 299 917 315
rect 849 265 873 299
rect 907 265 917 299
rect 849 249 917 265
rect 287 191 341 207
rect 287 157 297 191
rect 331 157 341 191
rect 287 141 341 157
rect 409 191 477 207
rect 409 157 433 191
rect 467 157 477 191
rect 409 141 477 157
rect 519 191 573 207
rect 519 157 529 191
rect 563 157 573 191
rect 519 141 573 157
rect 299 119 329 141
rect 409 119 439 141
rect 519 119 549 141
rect 615 119 645 249
rect 959 207 989 413
rect 1055 315 1085 369
rect 1031 299 1085 315
rect 1031 265 1041 299
rect 1075 265 1085 299
rect 1031 249 1085 265
rect 727 191 781 207
rect 727 157 737 191
rect 771 157 781 191
rect 727 141 781 157
rect 849 191 917 207
rect 849 157 873 191
rect 907 157 917 191
rect 849 141 917 157
rect 959 191 1013 207
rect 959 157 969 191
rect 1003 157 1013 191
rect 959 141 1013 157
rect 739 119 769 141
rect 849 119 879 141
rect 959 119 989 141
rect 1055 119 1085 249
rect 1257 219 1287 369
rect 1352 266 1382 297
rect 1220 203 1287 219
rect 1220 169 1230 203
rect 1264 169 1287 203
rect 1340 250 1394 266
rect 1340 216 1350 250
rect 1384 216 1394 250
rect 1340 200 1394 216
rect 1352 177 1382 200
rect 1220 153 1287 169
rect 1257 131 1287 153
rect 79 21 109 47
rect 174 21 204 47
rect 299 21 329 47
rect 409 21 439 47
rect 519 21 549 47
rect 615 21 645 47
rect 739 21 769 47
rect 849 21 879 47
rect 959 21 989 47
rect 1055 21 1085 47
rect 1257 21 1287 47
rect 1352 21 1382 47
<< polycont >>
rect 161 265 195 299
rect 297 265 331 299
rect 433 265 467 299
rect 77 157 111 191
rect 601 265 635 299
rect 737 265 771 299
rect 873 265 907 299
rect 297 157 331 191
rect 433 157 467 191
rect 529 157 563 191
rect 1041 265 1075 299
rect 737 157 771 191
rect 873 157 907 191
rect 969 157 1003 191
rect 1230 169 1264 203
rect 1350 216 1384 250
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 119 472 153 527
rect 35 450 69 466
rect 119 422 153 438
rect 229 472 263 488
rect 35 400 69 416
rect 161 299 195 315
rect 161 249 195 265
rect 61 157 77 191
rect 35 52 69 68
rect 119 102 153 118
rect 119 17 153 68
rect 229 102 263 438
rect 365 472 399 488
rect 365 383 399 438
rect 559 472 593 527
rect 559 422 593 438
rect 669 472 703 488
rect 365 349 635 383
rect 297 299 331 315
rect 297 249 331 265
rect 297 191 331 207
rect 297 141 331 157
rect 229 52 263 68
rect 365 102 399 349
rect 433 299 467 315
rect 433 249 467 265
rect 601 299 635 349
rect 601 249 635 265
rect 433 191 467 207
rect 669 191 703 438
rect 805 472 839 488
rect 805 383 839 438
rect 999 472 1033 527
rect 999 422 1033 438
rect 1109 450 1143 466
rect 805 349 1075 383
rect 737 299 771 315
rect 737 249 771 265
rect 513 157 529 191
rect 563 157 703 191
rect 433 141 467 157
rect 365 52 399 68
rect 559 102 593 118
rect 559 17 593 68
rect 669 102 703 157
rect 737 191 771 207
rect 737 141 771 157
rect 669 52 703 68
rect 805 102 839 349
rect 873 299 907 315
rect 873 249 907 265
rect 1041 299 1075 349
rect 1041 249 1075 265
rect 1109 271 1143 416
rect 1213 450 1247 466
rect 1213 400 1247 416
rect 1297 450 1331 527
rect 1297 400 1331 416
rect 1392 464 1426 480
rect 1392 364 1426 430
rect 1392 314 1426 330
rect 1109 250 1400 271
rect 1109 237 1350 250
rect 873 191 907 207
rect 1109 191 1143 237
rect 1334 216 1350 237
rect 1384 216 1400 250
rect 953 157 969 191
rect 1003 157 1143 191
rect 1214 169 1230 203
rect 1264 169 1300 203
rect 873 141 907 157
rect 805 52 839 68
rect 999 102 1033 118
rect 999 17 1033 68
rect 1109 102 1143 157
rect 1109 52 1143 68
rect 1213 52 1247 68
rect 1297 102 1331 118
rect 1297 17 1331 68
rect 1392 52 1426 68
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 35 416 69 450
rect 111 157 145 191
rect 35 102 69 122
rect 35 88 69 102
rect 297 265 331 299
rect 297 157 331 191
rect 433 265 467 299
rect 737 265 771 299
rect 433 157 467 191
rect 737 157 771 191
rect 873 265 907 299
rect 1213 416 1247 450
rect 1392 330 1426 364
rect 873 157 907 191
rect 1213 102 1247 122
rect 1213 88 1247 102
rect 1392 102 1426 122
rect 1392 88 1426 102
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
<< metal1 >>
rect 0 -48 1472 48
rect 0 496 1472 592
rect 0 561 1472 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 0 496 1472 527
rect 29 450 75 462
rect 29 416 35 450
rect 69 445 75 450
rect 69 416 913 445
rect 29 399 913 416
rect 29 122 75 399
rect 291 299 337 399
rect 291 265 297 299
rect 331 265 337 299
rect 291 253 337 265
rect 365 203 393 399
rect 427 299 529 311
rect 427 265 433 299
rect 467 265 529 299
rect 427 253 529 265
rect 29 88 35 122
rect 69 88 75 122
rect 29 76 75 88
rect 105 191 151 203
rect 105 157 111 191
rect 145 157 151 191
rect 105 104 151 157
rect 291 191 337 203
rect 291 157 297 191
rect 331 157 337 191
rect 291 104 337 157
rect 365 191 473 203
rect 365 157 433 191
rect 467 157 473 191
rect 365 145 473 157
rect 501 104 529 253
rect 675 203 703 399
rect 731 299 833 311
rect 731 265 737 299
rect 771 265 833 299
rect 731 253 833 265
rect 867 299 913 399
rect 867 265 873 299
rect 907 265 913 299
rect 867 253 913 265
rect 675 191 777 203
rect 675 157 737 191
rect 771 157 777 191
rect 675 145 777 157
rect 805 104 833 253
rect 867 191 913 203
rect 867 157 873 191
rect 907 157 913 191
rect 867 104 913 157
rect 105 88 1213 104
rect 105 76 1253 88
rect 1179 76 1259 128
rect 1179 76 1207 462
rect 1179 404 1253 462
rect 1386 364 1432 376
rect 1386 330 1392 364
rect 1426 330 1432 364
rect 1386 122 1432 330
rect 1386 88 1392 122
rect 1426 88 1432 122
rect 1386 76 1432 88
rect 0 17 1472 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
flabel locali 161 265 195 299 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 1230 169 1264 203 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
flabel ndiffc 1392 68 1426 102 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 121 527 155 561 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 121 -17 155 17 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell 581 300 615 334 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 121 170 155 190 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NPC 0 195 1472 269
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
<< end >>

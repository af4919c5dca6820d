magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 0 460 200
<< scnmos >>
rect 86 47 116 131
rect 172 47 202 131
rect 258 47 288 131
rect 344 47 374 131
<< scpmoshvt >>
rect 86 297 116 497
rect 172 297 202 497
rect 258 297 288 497
rect 344 297 374 497
<< ndiff >>
rect 27 47 86 131
rect 116 47 172 131
rect 202 47 258 131
rect 288 47 344 131
rect 374 47 433 131
<< pdiff >>
rect 27 297 86 497
rect 116 297 172 497
rect 202 297 258 497
rect 288 297 344 497
rect 374 297 433 497
<< ndiffc >>
rect 127 63 161 97
rect 299 63 333 97
rect 35 67 69 101
rect 213 67 247 101
rect 391 67 425 101
<< pdiffc >>
rect 35 379 69 413
rect 391 379 425 413
rect 213 383 247 417
rect 35 447 69 481
rect 391 447 425 481
rect 213 451 247 485
<< poly >>
rect 86 21 116 47
rect 172 21 202 47
rect 258 21 288 47
rect 344 21 374 47
rect 86 131 116 199
rect 172 131 202 199
rect 258 131 288 199
rect 344 131 374 199
rect 76 199 130 265
rect 172 199 288 265
rect 330 199 384 265
rect 86 265 116 297
rect 172 265 202 297
rect 258 265 288 297
rect 344 265 374 297
rect 86 497 116 523
rect 172 497 202 523
rect 258 497 288 523
rect 344 497 374 523
<< polycont >>
rect 86 215 120 249
rect 213 215 247 249
rect 340 215 374 249
<< locali >>
rect 0 -17 460 17
rect 111 17 177 97
rect 283 17 349 97
rect 17 51 69 131
rect 213 51 247 131
rect 391 51 443 131
rect 17 131 443 165
rect 17 165 51 363
rect 409 165 443 363
rect 86 199 120 299
rect 340 199 374 299
rect 197 215 263 249
rect 86 299 374 333
rect 17 363 69 447
rect 391 363 443 447
rect 213 367 247 527
rect 17 447 85 481
rect 375 447 443 481
rect 0 527 460 561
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
<< metal1 >>
rect 0 -48 460 48
rect 0 496 460 592
<< labels >>
flabel locali s 86 215 120 249 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 213 215 247 249 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 17 215 51 249 0 FreeSans 100 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 121 527 155 561 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 121 400 155 434 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 121 170 155 190 0 FreeSans 100 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269
<< end >>

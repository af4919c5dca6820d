magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 0 460 200
<< scnmos >>
rect 83 47 113 169
rect 171 47 201 169
rect 259 47 289 169
rect 347 47 377 169
<< scpmoshvt >>
rect 83 297 113 497
rect 171 297 201 497
rect 259 297 289 497
rect 347 297 377 497
<< ndiff >>
rect 29 47 83 169
rect 113 47 171 169
rect 201 47 259 169
rect 289 47 347 169
rect 377 47 431 169
<< pdiff >>
rect 29 297 83 497
rect 113 297 171 497
rect 201 297 259 497
rect 289 297 347 497
rect 377 297 431 497
<< ndiffc >>
rect 37 59 71 93
rect 213 59 247 93
rect 389 59 423 93
rect 125 127 159 161
rect 301 127 335 161
<< pdiffc >>
rect 213 315 247 349
rect 37 383 71 417
rect 213 383 247 417
rect 389 383 423 417
rect 37 451 71 485
rect 389 451 423 485
<< poly >>
rect 83 21 113 47
rect 171 21 201 47
rect 259 21 289 47
rect 347 21 377 47
rect 83 169 113 297
rect 171 169 201 297
rect 259 169 289 297
rect 347 169 377 297
rect 59 199 113 265
rect 155 199 209 265
rect 251 199 305 265
rect 347 199 401 265
rect 83 497 113 523
rect 171 497 201 523
rect 259 497 289 523
rect 347 497 377 523
<< polycont >>
rect 69 215 103 249
rect 165 215 199 249
rect 261 215 295 249
rect 357 215 391 249
<< locali >>
rect 0 -17 460 17
rect 21 59 439 93
rect 109 127 175 165
rect 285 127 351 165
rect 69 199 103 265
rect 69 199 117 265
rect 165 199 199 265
rect 261 199 295 265
rect 357 199 391 265
rect 213 299 247 433
rect 37 367 71 561
rect 389 367 423 561
rect 0 527 460 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 125 127 159 161
rect 301 127 335 161
rect 213 399 247 433
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
<< metal1 >>
rect 0 -48 460 48
rect 289 48 347 167
rect 14 121 171 167
rect 14 121 42 445
rect 14 387 253 445
rect 0 496 460 592
<< labels >>
flabel locali s 165 215 199 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 69 215 103 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 261 215 295 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 357 215 391 249 0 FreeSans 100 0 0 0 B2
port 4 nsew signal input
flabel locali s 213 315 247 349 0 FreeSans 100 0 0 0 Y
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
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269
<< end >>

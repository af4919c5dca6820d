magic
tech sky130A
magscale 1 2
timestamp 1765854000
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 200
<< scnmos >>
rect 79 47 109 131
rect 171 47 201 131
rect 259 47 289 131
<< scpmoshvt >>
rect 79 297 109 497
rect 171 297 201 497
rect 259 327 289 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 171 131
rect 201 47 259 131
rect 289 47 341 131
<< pdiff >>
rect 27 297 79 497
rect 109 297 171 497
rect 201 327 259 497
rect 201 297 244 327
rect 289 327 341 497
<< ndiffc >>
rect 35 77 69 111
rect 125 77 159 111
rect 211 59 245 93
rect 299 77 333 111
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 35 451 69 485
rect 125 451 159 485
rect 299 351 333 385
rect 299 419 333 453
<< poly >>
rect 79 21 109 523
rect 75 199 129 265
rect 171 21 201 523
rect 171 199 225 265
rect 259 290 289 523
rect 267 265 297 311
rect 267 199 321 265
rect 267 146 297 199
rect 259 21 289 174
<< polycont >>
rect 85 215 119 249
rect 181 215 215 249
rect 277 215 311 249
<< locali >>
rect 0 -17 368 17
rect 0 527 368 561
rect 85 199 119 265
rect 181 199 215 265
rect 277 199 311 265
rect 195 17 261 93
rect 125 435 159 527
rect 125 61 159 161
rect 299 61 333 161
rect 125 127 333 161
rect 19 299 85 485
rect 283 299 349 485
rect 19 299 349 333
rect 17 61 51 333
rect 35 61 69 127
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 48
rect 0 496 368 592
<< labels >>
flabel locali s 181 215 215 249 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 277 215 311 249 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 85 215 119 249 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 17 215 51 249 0 FreeSans 100 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 213 527 247 561 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 213 -17 247 17 0 FreeSans 100 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 213 400 247 434 0 FreeSans 100 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 213 170 247 190 0 FreeSans 100 0 0 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 195 368 269
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 1850 1852
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 8 17 551 157
rect 0 -17 552 17
<< scnmos >>
rect 87 47 117 131
rect 241 47 271 131
rect 356 47 386 131
rect 442 47 472 131
<< scpmoshvt >>
rect 87 413 117 497
rect 183 413 213 497
<< ndiff >>
rect 34 101 87 131
rect 34 67 42 101
rect 76 67 87 101
rect 34 47 87 67
rect 117 47 241 131
rect 271 101 356 131
rect 271 67 296 101
rect 330 67 356 101
rect 271 47 356 67
rect 386 101 442 131
rect 386 67 397 101
rect 431 67 442 101
rect 386 47 442 67
rect 472 101 525 131
rect 472 67 483 101
rect 517 67 525 101
rect 472 47 525 67
<< pdiff >>
rect 34 472 87 497
rect 34 438 42 472
rect 76 438 87 472
rect 34 413 87 438
rect 117 472 183 497
rect 117 438 133 472
rect 167 438 183 472
rect 117 413 183 438
rect 213 472 266 497
rect 213 438 224 472
rect 258 438 266 472
rect 213 413 266 438
<< ndiffc >>
rect 42 67 76 101
rect 296 67 330 101
rect 397 67 431 101
rect 483 67 517 101
<< pdiffc >>
rect 42 438 76 472
rect 133 438 167 472
rect 224 438 258 472
<< poly >>
rect 87 497 117 523
rect 183 497 213 523
rect 87 313 117 413
rect 183 313 213 413
rect 69 303 135 313
rect 69 269 85 303
rect 119 269 135 303
rect 69 259 135 269
rect 183 303 447 313
rect 183 269 397 303
rect 431 269 447 303
rect 183 259 447 269
rect 69 203 135 213
rect 69 169 85 203
rect 119 169 135 203
rect 69 159 135 169
rect 205 203 271 213
rect 205 169 221 203
rect 255 169 271 203
rect 205 159 271 169
rect 313 203 386 213
rect 313 169 329 203
rect 363 169 386 203
rect 313 159 386 169
rect 87 131 117 159
rect 241 131 271 159
rect 356 131 386 159
rect 442 203 515 213
rect 442 169 465 203
rect 499 169 515 203
rect 442 159 515 169
rect 442 131 472 159
rect 87 21 117 47
rect 241 21 271 47
rect 356 21 386 47
rect 442 21 472 47
<< polycont >>
rect 85 269 119 303
rect 397 269 431 303
rect 85 169 119 203
rect 221 169 255 203
rect 329 169 363 203
rect 465 169 499 203
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 42 472 76 488
rect 133 472 167 492
rect 133 422 167 425
rect 224 472 258 488
rect 224 387 258 438
rect 17 353 258 387
rect 17 319 51 353
rect 17 303 119 319
rect 17 269 85 303
rect 17 253 119 269
rect 397 303 431 357
rect 17 117 51 253
rect 153 219 187 255
rect 85 203 187 219
rect 119 169 187 203
rect 85 153 187 169
rect 221 203 255 255
rect 85 151 119 153
rect 221 151 255 169
rect 329 203 363 255
rect 329 151 363 169
rect 17 101 76 117
rect 397 101 431 269
rect 465 203 499 255
rect 465 151 499 169
rect 17 67 42 101
rect 17 51 76 67
rect 280 67 296 101
rect 330 67 346 101
rect 280 17 346 67
rect 397 51 431 67
rect 467 67 483 101
rect 517 67 533 101
rect 467 17 533 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 42 438 76 456
rect 42 422 76 438
rect 133 438 167 459
rect 133 425 167 438
rect 397 357 431 391
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 30 456 88 462
rect 121 459 179 465
rect 121 456 133 459
rect 30 422 42 456
rect 76 422 88 456
rect 116 428 133 456
rect 30 416 88 422
rect 121 425 133 428
rect 167 456 179 459
rect 167 428 518 456
rect 167 425 179 428
rect 121 419 179 425
rect 45 388 73 416
rect 385 391 443 397
rect 385 388 397 391
rect 45 360 397 388
rect 385 357 397 360
rect 431 357 443 391
rect 385 351 443 357
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
rlabel locali s 85 151 119 219 4 A
port 1 nsew signal input
rlabel locali s 329 151 363 255 4 A_N
port 2 nsew signal input
rlabel locali s 221 151 255 255 4 B
port 3 nsew signal input
rlabel locali s 465 151 499 255 4 B_N
port 4 nsew signal input
rlabel locali s 17 117 51 353 4 Y
port 6 nsew signal output
rlabel locali s 397 51 431 391 4 Y_N
port 7 nsew signal output
rlabel metal1 s 0 -48 552 48 4 VGND
port 8 nsew ground bidirectional
rlabel metal1 s 0 496 552 592 4 VPWR
port 11 nsew power bidirectional
rlabel metal1 s 116 428 518 456 4 PC
port 5 nsew signal input
rlabel nwell s 0 261 552 582 4 VPB
port 10 nsew power bidirectional
rlabel pwell s 0 -17 552 17 4 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 552 544 0 377 51 533 249 377 552 533 0 250 552 377
string MASKHINTS_NPC 0 149 65 323 139 294 377 323 451 294 552 323 139 223 353 294 475 223 552 294 139 149 201 223 383 149 445 178 519 149 552 223
string MASKHINTS_NSDM 0 156 552 203 0 22 9 156 550 22 552 156 0 -38 552 22
string MASKHINTS_PSDM 0 522 552 582 0 388 9 522 291 388 552 522 0 325 552 388
<< end >>

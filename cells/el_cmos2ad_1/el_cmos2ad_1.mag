magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 1850 1852
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 8 17 535 157
rect 0 -17 552 17
<< scnmos >>
rect 87 47 117 131
rect 183 47 213 131
rect 426 47 456 131
<< scpmoshvt >>
rect 87 413 117 497
rect 183 413 213 497
rect 426 413 456 497
<< ndiff >>
rect 34 101 87 131
rect 34 67 42 101
rect 76 67 87 101
rect 34 47 87 67
rect 117 101 183 131
rect 117 67 133 101
rect 167 67 183 101
rect 117 47 183 67
rect 213 101 266 131
rect 213 67 224 101
rect 258 67 266 101
rect 213 47 266 67
rect 373 101 426 131
rect 373 67 381 101
rect 415 67 426 101
rect 373 47 426 67
rect 456 101 509 131
rect 456 67 467 101
rect 501 67 509 101
rect 456 47 509 67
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
rect 373 472 426 497
rect 373 438 381 472
rect 415 438 426 472
rect 373 413 426 438
rect 456 472 509 497
rect 456 438 467 472
rect 501 438 509 472
rect 456 413 509 438
<< ndiffc >>
rect 42 67 76 101
rect 133 67 167 101
rect 224 67 258 101
rect 381 67 415 101
rect 467 67 501 101
<< pdiffc >>
rect 42 438 76 472
rect 133 438 167 472
rect 224 438 258 472
rect 381 438 415 472
rect 467 438 501 472
<< poly >>
rect 87 497 117 523
rect 183 497 213 523
rect 426 497 456 523
rect 87 313 117 413
rect 183 313 213 413
rect 69 303 135 313
rect 69 269 85 303
rect 119 269 135 303
rect 69 259 135 269
rect 183 303 343 313
rect 183 269 293 303
rect 327 269 343 303
rect 183 259 343 269
rect 426 213 456 413
rect 69 203 135 213
rect 69 169 85 203
rect 119 169 135 203
rect 426 203 499 213
rect 426 201 449 203
rect 69 159 135 169
rect 183 171 449 201
rect 87 131 117 159
rect 183 131 213 171
rect 426 169 449 171
rect 483 169 499 203
rect 426 159 499 169
rect 426 131 456 159
rect 87 21 117 47
rect 183 21 213 47
rect 426 21 456 47
<< polycont >>
rect 85 269 119 303
rect 293 269 327 303
rect 85 169 119 203
rect 449 169 483 203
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
rect 381 472 415 488
rect 451 472 517 527
rect 451 438 467 472
rect 501 438 517 472
rect 17 353 258 387
rect 17 319 51 353
rect 17 303 119 319
rect 17 269 85 303
rect 17 253 119 269
rect 293 303 327 357
rect 17 117 51 253
rect 153 219 187 221
rect 85 203 187 219
rect 119 169 187 203
rect 85 153 187 169
rect 85 151 119 153
rect 293 117 327 269
rect 17 101 76 117
rect 224 101 327 117
rect 17 67 42 101
rect 17 51 76 67
rect 117 67 133 101
rect 167 67 183 101
rect 117 17 183 67
rect 258 67 327 101
rect 224 51 327 67
rect 381 255 415 438
rect 381 101 415 221
rect 449 203 517 319
rect 483 169 517 203
rect 449 151 517 169
rect 381 51 415 67
rect 451 67 467 101
rect 501 67 517 101
rect 451 17 517 67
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
rect 293 357 327 391
rect 153 221 187 255
rect 381 221 415 255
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
rect 281 391 339 397
rect 281 388 293 391
rect 45 360 293 388
rect 281 357 293 360
rect 327 357 339 391
rect 281 351 339 357
rect 141 255 199 261
rect 141 221 153 255
rect 187 252 199 255
rect 369 255 427 261
rect 369 252 381 255
rect 187 224 381 252
rect 187 221 199 224
rect 141 215 199 221
rect 369 221 381 224
rect 415 221 427 255
rect 369 215 427 221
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
rlabel locali s 449 151 517 319 4 A
port 1 nsew signal input
rlabel locali s 17 117 51 353 4 Y
port 3 nsew signal output
rlabel locali s 293 117 327 391 4 Y_N
port 4 nsew signal output
rlabel metal1 s 0 -48 552 48 4 VGND
port 5 nsew ground bidirectional
rlabel metal1 s 0 496 552 592 4 VPWR
port 8 nsew power bidirectional
rlabel metal1 s 116 428 518 456 4 PC
port 2 nsew signal input
rlabel nwell s 0 261 552 582 4 VPB
port 7 nsew power bidirectional
rlabel pwell s 0 -17 552 17 4 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 552 544 0 377 51 533 249 377 390 533 492 377 552 533 0 250 552 377
string MASKHINTS_NPC 0 149 65 323 139 249 273 323 347 249 552 323 139 223 552 249 139 149 429 223 503 149 552 223
string MASKHINTS_NSDM 0 156 552 203 0 22 9 156 534 22 552 156 0 -38 552 22
string MASKHINTS_PSDM 0 522 552 582 0 388 9 522 534 388 552 522 0 325 552 388
<< end >>

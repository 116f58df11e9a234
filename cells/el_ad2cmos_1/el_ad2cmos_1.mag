magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2034 1852
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 8 17 676 157
rect 0 -17 736 17
<< scnmos >>
rect 87 47 117 131
rect 173 47 203 131
rect 363 47 393 131
rect 449 47 479 131
rect 564 47 594 131
<< scpmoshvt >>
rect 87 413 117 497
rect 173 413 203 497
rect 363 413 393 497
rect 449 413 479 497
rect 564 413 594 497
<< ndiff >>
rect 34 101 87 131
rect 34 67 42 101
rect 76 67 87 101
rect 34 47 87 67
rect 117 101 173 131
rect 117 67 128 101
rect 162 67 173 101
rect 117 47 173 67
rect 203 101 363 131
rect 203 67 266 101
rect 300 67 363 101
rect 203 47 363 67
rect 393 101 449 131
rect 393 67 404 101
rect 438 67 449 101
rect 393 47 449 67
rect 479 101 564 131
rect 479 67 503 101
rect 537 67 564 101
rect 479 47 564 67
rect 594 101 650 131
rect 594 67 608 101
rect 642 67 650 101
rect 594 47 650 67
<< pdiff >>
rect 34 472 87 497
rect 34 438 42 472
rect 76 438 87 472
rect 34 413 87 438
rect 117 413 173 497
rect 203 472 256 497
rect 203 438 214 472
rect 248 438 256 472
rect 203 413 256 438
rect 310 472 363 497
rect 310 438 318 472
rect 352 438 363 472
rect 310 413 363 438
rect 393 413 449 497
rect 479 472 564 497
rect 479 438 503 472
rect 537 438 564 472
rect 479 413 564 438
rect 594 472 650 497
rect 594 438 608 472
rect 642 438 650 472
rect 594 413 650 438
<< ndiffc >>
rect 42 67 76 101
rect 128 67 162 101
rect 266 67 300 101
rect 404 67 438 101
rect 503 67 537 101
rect 608 67 642 101
<< pdiffc >>
rect 42 438 76 472
rect 214 438 248 472
rect 318 438 352 472
rect 503 438 537 472
rect 608 438 642 472
<< poly >>
rect 87 497 117 523
rect 173 497 203 523
rect 363 497 393 523
rect 449 497 479 523
rect 564 497 594 523
rect 87 213 117 413
rect 35 203 117 213
rect 35 169 51 203
rect 85 169 117 203
rect 35 159 117 169
rect 87 131 117 159
rect 173 313 203 413
rect 173 303 253 313
rect 173 269 203 303
rect 237 269 253 303
rect 173 259 253 269
rect 173 131 203 259
rect 363 213 393 413
rect 307 203 393 213
rect 307 169 323 203
rect 357 169 393 203
rect 307 159 393 169
rect 363 131 393 159
rect 449 213 479 413
rect 564 313 594 413
rect 524 303 594 313
rect 524 269 540 303
rect 574 269 594 303
rect 524 259 594 269
rect 449 203 522 213
rect 449 169 472 203
rect 506 169 522 203
rect 449 159 522 169
rect 449 131 479 159
rect 564 131 594 259
rect 87 21 117 47
rect 173 21 203 47
rect 363 21 393 47
rect 449 21 479 47
rect 564 21 594 47
<< polycont >>
rect 51 169 85 203
rect 203 269 237 303
rect 323 169 357 203
rect 540 269 574 303
rect 472 169 506 203
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 26 472 92 527
rect 26 438 42 472
rect 76 438 92 472
rect 214 472 248 488
rect 214 387 248 438
rect 128 353 248 387
rect 318 472 352 488
rect 487 472 553 527
rect 487 438 503 472
rect 537 438 553 472
rect 608 472 642 488
rect 51 203 85 319
rect 51 151 85 169
rect 128 219 162 353
rect 318 319 352 438
rect 404 353 574 387
rect 404 319 438 353
rect 203 303 438 319
rect 237 269 438 303
rect 203 253 438 269
rect 128 203 357 219
rect 128 169 323 203
rect 128 151 357 169
rect 128 101 162 151
rect 404 101 438 253
rect 472 203 506 319
rect 540 303 574 353
rect 540 253 574 269
rect 472 151 506 169
rect 608 101 642 438
rect 26 67 42 101
rect 76 67 92 101
rect 26 17 92 67
rect 128 51 162 67
rect 250 67 266 101
rect 300 67 316 101
rect 250 17 316 67
rect 404 51 438 67
rect 487 67 503 101
rect 537 67 553 101
rect 487 17 553 67
rect 608 51 642 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
rlabel locali s 472 151 506 319 4 A
port 1 nsew signal input
rlabel locali s 51 151 85 319 4 A_N
port 2 nsew signal input
rlabel locali s 608 51 642 488 4 Y
port 3 nsew signal output
rlabel metal1 s 0 -48 736 48 4 VGND
port 4 nsew ground bidirectional
rlabel metal1 s 0 496 736 592 4 VPWR
port 7 nsew power bidirectional
rlabel nwell s 0 261 736 582 4 VPB
port 6 nsew power bidirectional
rlabel pwell s 0 -17 736 17 4 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 736 544 0 377 51 533 239 377 327 533 630 377 736 533 0 250 736 377
string MASKHINTS_NPC 0 249 183 323 257 303 520 323 307 294 520 303 0 223 253 249 307 223 496 294 594 249 736 323 0 149 31 223 105 169 253 223 105 149 303 169 377 149 452 223 550 178 736 249 526 149 736 178
string MASKHINTS_NSDM 0 156 736 203 0 22 9 156 675 22 736 156 0 -38 736 22
string MASKHINTS_PSDM 0 522 736 582 0 388 9 522 675 388 736 522 0 325 736 388
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2034 1852
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 1 17 735 157
rect 0 -17 736 17
<< scnmos >>
rect 80 47 110 131
rect 152 47 182 131
rect 238 47 268 131
rect 310 47 340 131
rect 396 47 426 131
rect 468 47 498 131
rect 554 47 584 131
rect 626 47 656 131
<< scpmoshvt >>
rect 119 413 149 497
rect 215 413 245 497
<< ndiff >>
rect 27 101 80 131
rect 27 67 35 101
rect 69 67 80 101
rect 27 47 80 67
rect 110 47 152 131
rect 182 101 238 131
rect 182 67 193 101
rect 227 67 238 101
rect 182 47 238 67
rect 268 47 310 131
rect 340 101 396 131
rect 340 67 351 101
rect 385 67 396 101
rect 340 47 396 67
rect 426 47 468 131
rect 498 101 554 131
rect 498 67 509 101
rect 543 67 554 101
rect 498 47 554 67
rect 584 47 626 131
rect 656 101 709 131
rect 656 67 667 101
rect 701 67 709 101
rect 656 47 709 67
<< pdiff >>
rect 66 472 119 497
rect 66 438 74 472
rect 108 438 119 472
rect 66 413 119 438
rect 149 472 215 497
rect 149 438 165 472
rect 199 438 215 472
rect 149 413 215 438
rect 245 472 298 497
rect 245 438 256 472
rect 290 438 298 472
rect 245 413 298 438
<< ndiffc >>
rect 35 67 69 101
rect 193 67 227 101
rect 351 67 385 101
rect 509 67 543 101
rect 667 67 701 101
<< pdiffc >>
rect 74 438 108 472
rect 165 438 199 472
rect 256 438 290 472
<< poly >>
rect 119 497 149 523
rect 215 497 245 523
rect 119 313 149 413
rect 215 313 245 413
rect 310 355 656 385
rect 89 303 155 313
rect 89 269 105 303
rect 139 269 155 303
rect 89 259 155 269
rect 197 303 263 313
rect 197 269 213 303
rect 247 269 263 303
rect 197 259 263 269
rect 21 203 110 213
rect 21 169 37 203
rect 71 169 110 203
rect 21 159 110 169
rect 80 131 110 159
rect 152 203 268 213
rect 152 169 193 203
rect 227 169 268 203
rect 152 159 268 169
rect 152 131 182 159
rect 238 131 268 159
rect 310 131 340 355
rect 626 313 656 355
rect 396 303 491 313
rect 396 269 441 303
rect 475 269 491 303
rect 396 259 491 269
rect 587 303 656 313
rect 587 269 603 303
rect 637 269 656 303
rect 587 259 656 269
rect 396 131 426 259
rect 468 203 584 213
rect 468 169 509 203
rect 543 169 584 203
rect 468 159 584 169
rect 468 131 498 159
rect 554 131 584 159
rect 626 131 656 259
rect 80 21 110 47
rect 152 21 182 47
rect 238 21 268 47
rect 310 21 340 47
rect 396 21 426 47
rect 468 21 498 47
rect 554 21 584 47
rect 626 21 656 47
<< polycont >>
rect 105 269 139 303
rect 213 269 247 303
rect 37 169 71 203
rect 193 169 227 203
rect 441 269 475 303
rect 603 269 637 303
rect 509 169 543 203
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
rect 74 472 108 488
rect 165 472 199 492
rect 165 422 199 425
rect 256 472 290 488
rect 290 438 719 459
rect 256 425 719 438
rect 256 422 290 425
rect 351 323 385 357
rect 37 203 71 289
rect 37 151 71 169
rect 105 303 139 319
rect 105 119 139 269
rect 213 303 385 323
rect 247 289 385 303
rect 213 253 247 269
rect 193 203 227 219
rect 283 185 317 255
rect 227 169 317 185
rect 193 151 317 169
rect 35 101 105 117
rect 69 85 105 101
rect 351 101 385 289
rect 441 153 475 269
rect 603 303 637 323
rect 535 219 569 255
rect 509 203 569 219
rect 543 169 569 203
rect 509 153 569 169
rect 603 153 637 269
rect 509 151 543 153
rect 685 119 719 425
rect 69 67 139 85
rect 35 51 139 67
rect 177 67 193 101
rect 227 67 243 101
rect 177 17 243 67
rect 351 51 385 67
rect 493 67 509 101
rect 543 67 559 101
rect 493 17 559 67
rect 701 67 719 119
rect 667 51 719 67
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
rect 74 438 108 456
rect 74 422 108 438
rect 165 438 199 459
rect 165 425 199 438
rect 351 357 385 391
rect 37 289 71 323
rect 105 85 139 119
rect 441 303 475 323
rect 441 289 475 303
rect 667 101 701 119
rect 667 85 701 101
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
rect 62 456 120 462
rect 153 459 211 465
rect 153 456 165 459
rect 62 422 74 456
rect 108 422 120 456
rect 148 428 165 456
rect 62 416 120 422
rect 153 425 165 428
rect 199 456 211 459
rect 199 428 702 456
rect 199 425 211 428
rect 153 419 211 425
rect 77 388 105 416
rect 339 391 397 397
rect 339 388 351 391
rect 77 360 351 388
rect 339 357 351 360
rect 385 357 397 391
rect 339 351 397 357
rect 25 323 83 329
rect 25 289 37 323
rect 71 320 83 323
rect 429 323 487 329
rect 429 320 441 323
rect 71 292 441 320
rect 71 289 83 292
rect 25 283 83 289
rect 429 289 441 292
rect 475 289 487 323
rect 429 283 487 289
rect 93 119 151 125
rect 93 85 105 119
rect 139 116 151 119
rect 655 119 713 125
rect 655 116 667 119
rect 139 88 667 116
rect 139 85 151 88
rect 93 79 151 85
rect 655 85 667 88
rect 701 85 713 119
rect 655 79 713 85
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
rlabel locali s 37 151 71 323 4 A
port 1 nsew signal input
rlabel locali s 603 153 637 323 4 A_N
port 2 nsew signal input
rlabel locali s 283 151 317 255 4 B
port 3 nsew signal input
rlabel locali s 543 153 569 255 4 B_N
port 4 nsew signal input
rlabel locali s 105 117 139 319 4 Y
port 6 nsew signal output
rlabel locali s 351 51 385 391 4 Y_N
port 7 nsew signal output
rlabel metal1 s 0 -48 736 48 4 VGND
port 8 nsew ground bidirectional
rlabel metal1 s 0 496 736 592 4 VPWR
port 11 nsew power bidirectional
rlabel metal1 s 148 428 702 456 4 PC
port 5 nsew signal input
rlabel nwell s 0 261 736 582 4 VPB
port 10 nsew power bidirectional
rlabel pwell s 0 -17 736 17 4 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 736 544 0 377 83 533 281 377 736 533 0 250 736 377
string MASKHINTS_NPC 0 294 85 323 0 223 61 294 267 249 421 323 495 294 583 323 519 263 583 294 657 249 736 323 0 149 17 223 115 178 173 209 91 149 173 178 247 178 465 249 636 209 736 249 247 149 489 178 563 149 736 209
string MASKHINTS_NSDM 0 156 736 203 0 22 2 156 734 22 736 156 0 -38 736 22
string MASKHINTS_PSDM 0 522 736 582 0 388 41 522 323 388 736 522 0 325 736 388
<< end >>

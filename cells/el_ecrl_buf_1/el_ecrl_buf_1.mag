magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2034 1852
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 8 17 292 157
rect 0 -17 736 17
<< scnmos >>
rect 87 47 117 131
rect 183 47 213 131
<< scpmoshvt >>
rect 87 413 117 497
rect 173 413 203 497
rect 259 413 289 497
rect 345 413 375 497
rect 431 413 461 497
rect 517 413 547 497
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
<< pdiff >>
rect 34 472 87 497
rect 34 438 42 472
rect 76 438 87 472
rect 34 413 87 438
rect 117 472 173 497
rect 117 438 128 472
rect 162 438 173 472
rect 117 413 173 438
rect 203 472 259 497
rect 203 438 214 472
rect 248 438 259 472
rect 203 413 259 438
rect 289 472 345 497
rect 289 438 300 472
rect 334 438 345 472
rect 289 413 345 438
rect 375 472 431 497
rect 375 438 386 472
rect 420 438 431 472
rect 375 413 431 438
rect 461 472 517 497
rect 461 438 472 472
rect 506 438 517 472
rect 461 413 517 438
rect 547 472 600 497
rect 547 438 558 472
rect 592 438 600 472
rect 547 413 600 438
<< ndiffc >>
rect 42 67 76 101
rect 133 67 167 101
rect 224 67 258 101
<< pdiffc >>
rect 42 438 76 472
rect 128 438 162 472
rect 214 438 248 472
rect 300 438 334 472
rect 386 438 420 472
rect 472 438 506 472
rect 558 438 592 472
<< poly >>
rect 87 497 117 523
rect 173 497 203 523
rect 259 497 289 523
rect 345 497 375 523
rect 431 497 461 523
rect 517 497 547 523
rect 87 313 117 413
rect 173 313 203 413
rect 259 313 289 413
rect 69 303 289 313
rect 69 269 85 303
rect 119 269 289 303
rect 69 259 289 269
rect 345 313 375 413
rect 431 313 461 413
rect 517 313 547 413
rect 345 303 694 313
rect 345 269 644 303
rect 678 269 694 303
rect 345 259 694 269
rect 69 203 135 213
rect 69 169 85 203
rect 119 169 135 203
rect 69 159 135 169
rect 183 203 271 213
rect 183 169 221 203
rect 255 169 271 203
rect 183 159 271 169
rect 87 131 117 159
rect 183 131 213 159
rect 87 21 117 47
rect 183 21 213 47
<< polycont >>
rect 85 269 119 303
rect 644 269 678 303
rect 85 169 119 203
rect 221 169 255 203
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
rect 42 472 76 488
rect 42 391 76 438
rect 128 472 162 488
rect 128 422 162 425
rect 214 472 248 488
rect 214 391 248 438
rect 300 472 334 488
rect 300 422 334 425
rect 386 472 420 488
rect 386 387 420 438
rect 472 472 506 488
rect 472 422 506 425
rect 558 472 592 488
rect 558 387 592 438
rect 386 353 592 387
rect 386 323 420 353
rect 17 303 420 323
rect 17 289 85 303
rect 17 117 51 289
rect 119 289 420 303
rect 644 303 678 357
rect 85 253 119 269
rect 153 219 187 255
rect 85 203 187 219
rect 119 169 187 203
rect 85 153 187 169
rect 221 203 255 255
rect 85 151 119 153
rect 221 151 255 169
rect 644 117 678 269
rect 17 101 76 117
rect 224 101 678 117
rect 17 67 42 101
rect 17 51 76 67
rect 117 67 133 101
rect 167 67 183 101
rect 117 17 183 67
rect 258 67 678 101
rect 224 51 678 67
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
rect 128 438 162 459
rect 128 425 162 438
rect 42 357 76 391
rect 300 438 334 459
rect 300 425 334 438
rect 214 357 248 391
rect 472 438 506 459
rect 472 425 506 438
rect 644 357 678 391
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
rect 116 459 174 465
rect 116 425 128 459
rect 162 456 174 459
rect 288 459 346 465
rect 288 456 300 459
rect 162 428 300 456
rect 162 425 174 428
rect 116 419 174 425
rect 288 425 300 428
rect 334 456 346 459
rect 460 459 518 465
rect 460 456 472 459
rect 334 428 472 456
rect 334 425 346 428
rect 288 419 346 425
rect 460 425 472 428
rect 506 425 518 459
rect 460 419 518 425
rect 30 391 88 397
rect 30 357 42 391
rect 76 388 88 391
rect 202 391 260 397
rect 202 388 214 391
rect 76 360 214 388
rect 76 357 88 360
rect 30 351 88 357
rect 202 357 214 360
rect 248 388 260 391
rect 632 391 690 397
rect 632 388 644 391
rect 248 360 644 388
rect 248 357 260 360
rect 202 351 260 357
rect 632 357 644 360
rect 678 357 690 391
rect 632 351 690 357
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
rlabel locali s 221 151 255 255 4 A
port 1 nsew signal input
rlabel locali s 85 151 119 219 4 A_N
port 2 nsew signal input
rlabel locali s 17 117 51 289 4 Y
port 4 nsew signal output
rlabel locali s 644 51 678 391 4 Y_N
port 5 nsew signal output
rlabel metal1 s 0 -48 736 48 4 VGND
port 6 nsew ground bidirectional
rlabel metal1 s 0 496 736 592 4 VPWR
port 9 nsew power bidirectional
rlabel metal1 s 116 428 460 456 4 PC
port 3 nsew signal input
rlabel nwell s 0 261 736 582 4 VPB
port 8 nsew power bidirectional
rlabel pwell s 0 -17 736 17 4 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 736 544 0 377 51 533 583 377 736 533 0 250 736 377
string MASKHINTS_NPC 0 149 65 323 139 249 624 323 698 249 736 323 139 223 736 249 139 149 201 223 275 149 736 223
string MASKHINTS_NSDM 0 156 736 203 0 22 9 156 291 22 736 156 0 -38 736 22
string MASKHINTS_PSDM 0 522 736 582 0 388 9 522 625 388 736 522 0 325 736 388
<< end >>

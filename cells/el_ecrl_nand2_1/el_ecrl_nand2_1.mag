magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2218 1852
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 8 17 902 157
rect 0 -17 920 17
<< scnmos >>
rect 87 47 117 131
rect 173 47 203 131
rect 259 47 289 131
rect 345 47 375 131
rect 535 47 565 131
rect 621 47 651 131
rect 707 47 737 131
rect 793 47 823 131
<< scpmoshvt >>
rect 130 413 160 497
rect 226 413 256 497
<< ndiff >>
rect 34 101 87 131
rect 34 67 42 101
rect 76 67 87 101
rect 34 47 87 67
rect 117 101 173 131
rect 117 67 128 101
rect 162 67 173 101
rect 117 47 173 67
rect 203 101 259 131
rect 203 67 214 101
rect 248 67 259 101
rect 203 47 259 67
rect 289 101 345 131
rect 289 67 300 101
rect 334 67 345 101
rect 289 47 345 67
rect 375 101 428 131
rect 375 67 386 101
rect 420 67 428 101
rect 375 47 428 67
rect 482 101 535 131
rect 482 67 490 101
rect 524 67 535 101
rect 482 47 535 67
rect 565 101 621 131
rect 565 67 576 101
rect 610 67 621 101
rect 565 47 621 67
rect 651 101 707 131
rect 651 67 662 101
rect 696 67 707 101
rect 651 47 707 67
rect 737 101 793 131
rect 737 67 748 101
rect 782 67 793 101
rect 737 47 793 67
rect 823 101 876 131
rect 823 67 834 101
rect 868 67 876 101
rect 823 47 876 67
<< pdiff >>
rect 77 472 130 497
rect 77 438 85 472
rect 119 438 130 472
rect 77 413 130 438
rect 160 472 226 497
rect 160 438 176 472
rect 210 438 226 472
rect 160 413 226 438
rect 256 472 309 497
rect 256 438 267 472
rect 301 438 309 472
rect 256 413 309 438
<< ndiffc >>
rect 42 67 76 101
rect 128 67 162 101
rect 214 67 248 101
rect 300 67 334 101
rect 386 67 420 101
rect 490 67 524 101
rect 576 67 610 101
rect 662 67 696 101
rect 748 67 782 101
rect 834 67 868 101
<< pdiffc >>
rect 85 438 119 472
rect 176 438 210 472
rect 267 438 301 472
<< poly >>
rect 130 497 160 523
rect 226 497 256 523
rect 130 313 160 413
rect 226 313 256 413
rect 112 303 178 313
rect 112 269 128 303
rect 162 269 178 303
rect 112 259 178 269
rect 226 303 626 313
rect 226 269 576 303
rect 610 269 626 303
rect 226 259 626 269
rect 26 203 203 213
rect 26 169 42 203
rect 76 169 203 203
rect 26 159 203 169
rect 87 131 117 159
rect 173 131 203 159
rect 259 203 375 213
rect 259 169 300 203
rect 334 169 375 203
rect 259 159 375 169
rect 474 203 651 213
rect 474 169 490 203
rect 524 169 651 203
rect 474 159 651 169
rect 259 131 289 159
rect 345 131 375 159
rect 535 131 565 159
rect 621 131 651 159
rect 707 203 884 213
rect 707 169 834 203
rect 868 169 884 203
rect 707 159 884 169
rect 707 131 737 159
rect 793 131 823 159
rect 87 21 117 47
rect 173 21 203 47
rect 259 21 289 47
rect 345 21 375 47
rect 535 21 565 47
rect 621 21 651 47
rect 707 21 737 47
rect 793 21 823 47
<< polycont >>
rect 128 269 162 303
rect 576 269 610 303
rect 42 169 76 203
rect 300 169 334 203
rect 490 169 524 203
rect 834 169 868 203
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
rect 891 527 920 561
rect 85 472 119 488
rect 176 472 210 492
rect 176 422 210 425
rect 267 472 301 488
rect 267 387 301 438
rect 128 353 301 387
rect 42 203 76 323
rect 42 151 76 169
rect 128 303 162 353
rect 42 51 76 67
rect 128 101 162 269
rect 576 303 610 357
rect 300 203 334 255
rect 300 151 334 169
rect 490 203 524 255
rect 490 151 524 169
rect 576 185 610 269
rect 834 203 868 255
rect 576 151 782 185
rect 834 151 868 169
rect 128 51 162 67
rect 576 101 610 151
rect 748 101 782 151
rect 214 51 248 67
rect 284 67 300 101
rect 334 67 350 101
rect 284 17 350 67
rect 386 51 420 67
rect 474 67 490 101
rect 524 67 540 101
rect 474 17 540 67
rect 576 51 610 67
rect 646 67 662 101
rect 696 67 712 101
rect 646 17 712 67
rect 748 51 782 67
rect 818 67 834 101
rect 868 67 884 101
rect 818 17 884 67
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
rect 891 -17 920 17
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
rect 85 438 119 456
rect 85 422 119 438
rect 176 438 210 459
rect 176 425 210 438
rect 576 357 610 391
rect 42 101 76 117
rect 42 83 76 101
rect 214 101 248 117
rect 386 101 420 117
rect 214 83 248 101
rect 386 83 420 101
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 73 456 131 462
rect 164 459 222 465
rect 164 456 176 459
rect 73 422 85 456
rect 119 422 131 456
rect 159 428 176 456
rect 73 416 131 422
rect 164 425 176 428
rect 210 456 222 459
rect 210 428 886 456
rect 210 425 222 428
rect 164 419 222 425
rect 88 388 116 416
rect 564 391 622 397
rect 564 388 576 391
rect 88 360 576 388
rect 564 357 576 360
rect 610 357 622 391
rect 564 351 622 357
rect 30 117 88 123
rect 30 83 42 117
rect 76 114 88 117
rect 202 117 260 123
rect 202 114 214 117
rect 76 86 214 114
rect 76 83 88 86
rect 30 77 88 83
rect 202 83 214 86
rect 248 114 260 117
rect 374 117 432 123
rect 374 114 386 117
rect 248 86 386 114
rect 248 83 260 86
rect 202 77 260 83
rect 374 83 386 86
rect 420 83 432 117
rect 374 77 432 83
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel locali s 42 151 76 323 4 A
port 1 nsew signal input
rlabel locali s 490 151 524 255 4 A_N
port 2 nsew signal input
rlabel locali s 300 151 334 255 4 B
port 3 nsew signal input
rlabel locali s 834 151 868 255 4 B_N
port 4 nsew signal input
rlabel locali s 128 51 162 353 4 Y
port 6 nsew signal output
rlabel locali s 576 151 610 391 4 Y_N
port 7 nsew signal output
rlabel metal1 s 0 -48 920 48 4 VGND
port 8 nsew ground bidirectional
rlabel metal1 s 0 496 920 592 4 VPWR
port 11 nsew power bidirectional
rlabel metal1 s 159 428 886 456 4 PC
port 5 nsew signal input
rlabel nwell s 0 261 920 582 4 VPB
port 10 nsew power bidirectional
rlabel pwell s 0 -17 920 17 4 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 920 544 0 377 94 533 292 377 920 533 0 250 920 377
string MASKHINTS_NPC 0 263 108 323 182 263 556 323 0 223 43 263 182 249 491 263 630 249 920 323 161 223 491 249 609 223 920 249 0 149 22 223 161 209 280 223 96 149 280 209 354 149 470 223 609 209 814 223 544 149 814 209 888 149 920 223
string MASKHINTS_NSDM 0 156 920 203 0 22 9 156 901 22 920 156 0 -38 920 22
string MASKHINTS_PSDM 0 522 920 582 0 388 52 522 334 388 920 522 0 325 920 388
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 1666 1852
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 8 17 292 157
rect 0 -17 368 17
<< scnmos >>
rect 87 47 117 131
rect 183 47 213 131
<< scpmoshvt >>
rect 87 413 117 497
rect 183 413 213 497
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
rect 133 67 167 101
rect 224 67 258 101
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
rect 183 303 343 313
rect 183 269 293 303
rect 327 269 343 303
rect 183 259 343 269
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
rect 293 269 327 303
rect 85 169 119 203
rect 221 169 255 203
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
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
rect 293 303 327 357
rect 17 117 51 253
rect 153 219 187 255
rect 85 203 187 219
rect 119 169 187 203
rect 85 153 187 169
rect 221 203 255 255
rect 85 151 119 153
rect 221 151 255 169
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
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 42 438 76 456
rect 42 422 76 438
rect 133 438 167 459
rect 133 425 167 438
rect 293 357 327 391
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 30 456 88 462
rect 121 459 179 465
rect 121 456 133 459
rect 30 422 42 456
rect 76 422 88 456
rect 116 428 133 456
rect 30 416 88 422
rect 121 425 133 428
rect 167 456 179 459
rect 167 428 334 456
rect 167 425 179 428
rect 121 419 179 425
rect 45 388 73 416
rect 281 391 339 397
rect 281 388 293 391
rect 45 360 293 388
rect 281 357 293 360
rect 327 357 339 391
rect 281 351 339 357
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
rlabel locali s 221 151 255 255 4 A
port 1 nsew signal input
rlabel locali s 85 151 119 219 4 A_N
port 2 nsew signal input
rlabel locali s 17 117 51 353 4 Y
port 4 nsew signal output
rlabel locali s 293 117 327 391 4 Y_N
port 5 nsew signal output
rlabel metal1 s 0 -48 368 48 4 VGND
port 6 nsew ground bidirectional
rlabel metal1 s 0 496 368 592 4 VPWR
port 9 nsew power bidirectional
rlabel metal1 s 116 428 334 456 4 PC
port 3 nsew signal input
rlabel nwell s 0 261 368 582 4 VPB
port 8 nsew power bidirectional
rlabel pwell s 0 -17 368 17 4 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 533 368 544 0 377 51 533 249 377 368 533 0 250 368 377
string MASKHINTS_NPC 0 149 65 323 139 296 273 323 139 223 247 296 347 249 368 323 139 149 201 223 301 176 368 249 275 149 368 176
string MASKHINTS_NSDM 0 156 368 203 0 22 9 156 291 22 368 156 0 -38 368 22
string MASKHINTS_PSDM 0 522 368 582 0 388 9 522 291 388 368 522 0 325 368 388
<< end >>

magic
tech sky130A
timestamp 1797966803
<< checkpaint >>
rect -630 -518 1228 1254
<< metal3 >>
rect 0 384 598 624
rect 0 352 551 384
rect 583 352 598 384
rect 0 112 598 352
<< via3 >>
rect 551 352 583 384
<< mimcap >>
rect 57 550 541 610
rect 57 186 117 550
rect 481 186 541 550
rect 57 126 541 186
<< mimcapcontact >>
rect 117 186 481 550
<< metal4 >>
rect 111 550 487 556
rect 111 186 117 550
rect 481 389 487 550
rect 481 384 588 389
rect 481 352 551 384
rect 583 352 588 384
rect 481 347 588 352
rect 481 186 487 347
rect 111 180 487 186
<< labels >>
rlabel metal3 0 112 598 624 0 B
port 1 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

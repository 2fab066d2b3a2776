magic
tech sky130A
timestamp 1797983142
<< checkpaint >>
rect -630 -380 1228 1392
<< metal3 >>
rect 0 522 598 762
rect 0 490 551 522
rect 583 490 598 522
rect 0 250 598 490
<< via3 >>
rect 551 490 583 522
<< mimcap >>
rect 57 688 541 748
rect 57 324 117 688
rect 481 324 541 688
rect 57 264 541 324
<< mimcapcontact >>
rect 117 324 481 688
<< metal4 >>
rect 111 688 487 694
rect 111 324 117 688
rect 481 527 487 688
rect 481 522 588 527
rect 481 490 551 522
rect 583 490 588 522
rect 481 485 588 490
rect 481 324 487 485
rect 111 318 487 324
<< labels >>
rlabel metal3 0 250 598 762 0 B
port 1 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
timestamp 1797966803
<< checkpaint >>
rect -630 -518 1228 1254
<< metal3 >>
rect 0 112 598 624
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
rect 481 186 487 550
rect 111 180 487 186
<< labels >>
rlabel metal4 111 180 487 556 0 C
port 1 nsew
rlabel metal3 0 112 598 624 0 B
port 2 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
timestamp 1797983142
<< checkpaint >>
rect -630 -380 1228 1392
<< metal3 >>
rect 0 250 598 762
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
rect 481 324 487 688
rect 111 318 487 324
<< labels >>
rlabel metal4 111 318 487 694 0 C
port 1 nsew
rlabel metal3 0 250 598 762 0 B
port 2 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

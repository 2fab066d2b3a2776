magic
tech sky130A
magscale 1 2
timestamp 1797964968
<< checkpaint >>
rect -1203 -1233 1387 3119
<< xpolycontact >>
rect 57 1427 127 1859
rect 57 27 127 459
<< xpolyres >>
rect 57 459 127 1427
<< viali >>
rect 75 1530 109 1782
rect 75 104 109 356
<< metal1 >>
rect 69 1782 115 1794
rect 69 1530 75 1782
rect 109 1530 115 1782
rect 69 1518 115 1530
rect 69 356 115 368
rect 69 104 75 356
rect 109 104 115 356
rect 69 92 115 104
<< labels >>
rlabel metal1 69 92 115 368 0 R0
port 1 nsew
rlabel metal1 69 1518 115 1794 0 R1
port 2 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

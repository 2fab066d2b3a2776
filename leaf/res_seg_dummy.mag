magic
tech sky130A
magscale 1 2
timestamp 1797964968
<< checkpaint >>
rect -1019 3054 1571 3119
rect -1214 -1168 1571 3054
rect -1019 -1233 1571 -1168
<< mvpsubdiff >>
rect 46 1782 138 1794
rect 46 104 75 1782
rect 109 104 138 1782
rect 46 92 138 104
<< mvpsubdiffcont >>
rect 75 104 109 1782
<< xpolycontact >>
rect 241 1427 311 1859
rect 241 27 311 459
<< xpolyres >>
rect 241 459 311 1427
<< locali >>
rect 46 1782 138 1794
rect 46 104 75 1782
rect 109 104 138 1782
rect 46 92 138 104
<< viali >>
rect 75 104 109 1782
rect 259 1530 293 1782
rect 259 104 293 356
<< metal1 >>
rect 46 1782 299 1794
rect 46 104 75 1782
rect 109 1530 259 1782
rect 293 1530 299 1782
rect 109 1518 299 1530
rect 109 368 138 1518
rect 109 356 299 368
rect 109 104 259 356
rect 293 104 299 356
rect 46 92 299 104
<< labels >>
rlabel metal1 46 92 138 1794 0 B
port 1 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797956244
<< checkpaint >>
rect -1260 -1260 1444 1444
<< mvpsubdiff >>
rect 0 109 184 184
rect 0 75 75 109
rect 109 75 184 109
rect 0 0 184 75
<< mvpsubdiffcont >>
rect 75 75 109 109
<< locali >>
rect 0 109 184 184
rect 0 75 75 109
rect 109 75 184 109
rect 0 0 184 75
<< viali >>
rect 75 75 109 109
<< metal1 >>
rect 0 109 184 184
rect 0 75 75 109
rect 109 75 184 109
rect 0 0 184 75
<< labels >>
rlabel metal1 0 0 184 184 0 T
port 1 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

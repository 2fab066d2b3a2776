magic
tech sky130A
magscale 1 2
timestamp 1797988849
<< checkpaint >>
rect -1210 -1208 1394 6912
<< ndiff >>
rect 50 5628 134 5652
rect 50 5376 75 5628
rect 109 5376 134 5628
rect 50 5352 134 5376
rect 50 328 134 352
rect 50 76 75 328
rect 109 76 134 328
rect 50 52 134 76
<< ndiffc >>
rect 75 5376 109 5628
rect 75 76 109 328
<< ndiffres >>
rect 50 352 134 5352
<< locali >>
rect 75 5628 109 5644
rect 75 5360 109 5376
rect 75 328 109 344
rect 75 60 109 76
<< viali >>
rect 75 5376 109 5628
rect 75 76 109 328
<< metal1 >>
rect 69 5628 115 5640
rect 69 5376 75 5628
rect 109 5376 115 5628
rect 69 5364 115 5376
rect 69 328 115 340
rect 69 76 75 328
rect 109 76 115 328
rect 69 64 115 76
<< labels >>
rlabel metal1 69 64 115 340 0 R0
port 1 nsew
rlabel metal1 69 5364 115 5640 0 R1
port 2 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

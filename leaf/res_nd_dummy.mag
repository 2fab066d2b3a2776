magic
tech sky130A
magscale 1 2
timestamp 1797988849
<< checkpaint >>
rect -1214 -1208 1578 6912
<< ndiff >>
rect 234 5628 318 5652
rect 234 5376 259 5628
rect 293 5376 318 5628
rect 234 5352 318 5376
rect 234 328 318 352
rect 234 76 259 328
rect 293 76 318 328
rect 234 52 318 76
<< ndiffc >>
rect 259 5376 293 5628
rect 259 76 293 328
<< psubdiff >>
rect 46 5628 138 5652
rect 46 76 75 5628
rect 109 76 138 5628
rect 46 52 138 76
<< psubdiffcont >>
rect 75 76 109 5628
<< ndiffres >>
rect 234 352 318 5352
<< locali >>
rect 46 5628 138 5644
rect 46 76 75 5628
rect 109 76 138 5628
rect 259 5628 293 5644
rect 259 5360 293 5376
rect 46 60 138 76
rect 259 328 293 344
rect 259 60 293 76
<< viali >>
rect 75 76 109 5628
rect 259 5376 293 5628
rect 259 76 293 328
<< metal1 >>
rect 46 5628 299 5640
rect 46 76 75 5628
rect 109 5376 259 5628
rect 293 5376 299 5628
rect 109 5364 299 5376
rect 109 340 138 5364
rect 109 328 299 340
rect 109 76 259 328
rect 293 76 299 328
rect 46 64 299 76
<< labels >>
rlabel metal1 46 64 138 5640 0 B
port 1 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

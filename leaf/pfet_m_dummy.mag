magic
tech sky130A
magscale 1 2
timestamp 1797958383
<< checkpaint >>
rect -1260 -1260 1996 1904
<< nwell >>
rect 0 0 736 644
<< mvpmos >>
rect 168 92 568 492
<< mvpdiff >>
rect 68 480 168 492
rect 68 104 121 480
rect 155 104 168 480
rect 68 92 168 104
rect 568 480 668 492
rect 568 104 581 480
rect 615 104 668 480
rect 568 92 668 104
<< mvpdiffc >>
rect 121 104 155 480
rect 581 104 615 480
<< poly >>
rect 168 615 568 631
rect 168 581 200 615
rect 536 581 568 615
rect 168 492 568 581
rect 168 32 568 92
<< polycont >>
rect 200 581 536 615
<< locali >>
rect 184 581 200 615
rect 536 581 552 615
rect 121 480 155 496
rect 121 88 155 104
rect 581 480 615 496
rect 581 88 615 104
<< viali >>
rect 200 581 536 615
rect 121 104 155 480
rect 581 104 615 480
<< metal1 >>
rect 115 615 621 621
rect 115 581 200 615
rect 536 581 621 615
rect 115 575 621 581
rect 115 480 161 575
rect 115 104 121 480
rect 155 104 161 480
rect 115 92 161 104
rect 575 480 621 575
rect 575 104 581 480
rect 615 104 621 480
rect 575 92 621 104
<< labels >>
rlabel metal1 115 92 161 492 0 S
port 1 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

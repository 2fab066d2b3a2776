magic
tech sky130A
magscale 1 2
timestamp 1797964096
<< checkpaint >>
rect -1260 -1260 1720 2502
<< nwell >>
rect 0 0 460 1242
<< mvpmos >>
rect 180 92 280 1092
<< mvpdiff >>
rect 68 1080 180 1092
rect 68 104 121 1080
rect 155 104 180 1080
rect 68 92 180 104
rect 280 1080 392 1092
rect 280 104 305 1080
rect 339 104 392 1080
rect 280 92 392 104
<< mvpdiffc >>
rect 121 104 155 1080
rect 305 104 339 1080
<< poly >>
rect 180 1213 280 1229
rect 180 1179 213 1213
rect 247 1179 280 1213
rect 180 1092 280 1179
rect 180 32 280 92
<< polycont >>
rect 213 1179 247 1213
<< locali >>
rect 197 1179 213 1213
rect 247 1179 263 1213
rect 121 1080 155 1096
rect 121 88 155 104
rect 305 1080 339 1096
rect 305 88 339 104
<< viali >>
rect 213 1179 247 1213
rect 121 104 155 1080
rect 305 104 339 1080
<< metal1 >>
rect 180 1213 280 1219
rect 180 1179 213 1213
rect 247 1179 280 1213
rect 180 1173 280 1179
rect 115 1080 161 1092
rect 115 104 121 1080
rect 155 104 161 1080
rect 115 92 161 104
rect 299 1080 345 1092
rect 299 104 305 1080
rect 339 104 345 1080
rect 299 92 345 104
<< labels >>
rlabel metal1 115 92 161 1092 0 S
port 1 nsew
rlabel metal1 299 92 345 1092 0 D
port 2 nsew
rlabel metal1 180 1173 280 1219 0 G
port 3 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

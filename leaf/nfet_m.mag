magic
tech sky130A
timestamp 1797956244
<< checkpaint >>
rect -546 878 914 936
rect -585 876 953 878
rect -596 -584 964 876
rect -585 -586 953 -584
rect -546 -614 914 -586
<< mvnmos >>
rect 84 46 284 246
<< mvndiff >>
rect 34 240 84 246
rect 34 52 45 240
rect 62 52 84 240
rect 34 46 84 52
rect 284 240 334 246
rect 284 52 306 240
rect 323 52 334 240
rect 284 46 334 52
<< mvndiffc >>
rect 45 52 62 240
rect 306 52 323 240
<< poly >>
rect 84 298 284 306
rect 84 281 100 298
rect 268 281 284 298
rect 84 246 284 281
rect 84 16 284 46
<< polycont >>
rect 100 281 268 298
<< locali >>
rect 92 281 100 298
rect 268 281 276 298
rect 45 240 62 248
rect 45 44 62 52
rect 306 240 323 248
rect 306 44 323 52
<< viali >>
rect 100 281 268 298
rect 45 52 62 240
rect 306 52 323 240
<< metal1 >>
rect 94 298 274 301
rect 94 281 100 298
rect 268 281 274 298
rect 94 278 274 281
rect 42 240 65 246
rect 42 52 45 240
rect 62 52 65 240
rect 42 46 65 52
rect 303 240 326 246
rect 303 52 306 240
rect 323 52 326 240
rect 303 46 326 52
<< labels >>
rlabel metal1 42 46 65 246 0 S
port 1 nsew
rlabel metal1 303 46 326 246 0 D
port 2 nsew
rlabel metal1 94 278 274 301 0 G
port 3 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

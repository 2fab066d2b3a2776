magic
tech sky130A
magscale 1 2
timestamp 1797983142
<< checkpaint >>
rect -1260 -1260 5630 3744
<< nwell >>
rect 0 0 4370 2484
<< mvpmos >>
rect 185 92 4185 2092
<< mvpdiff >>
rect 68 2080 185 2092
rect 68 104 121 2080
rect 155 104 185 2080
rect 68 92 185 104
rect 4185 2080 4302 2092
rect 4185 104 4215 2080
rect 4249 104 4302 2080
rect 4185 92 4302 104
<< mvpdiffc >>
rect 121 104 155 2080
rect 4215 104 4249 2080
<< mvnsubdiff >>
rect 68 2358 4302 2382
rect 68 2324 120 2358
rect 4250 2324 4302 2358
rect 68 2300 4302 2324
<< mvnsubdiffcont >>
rect 120 2324 4250 2358
<< poly >>
rect 185 2225 4185 2241
rect 185 2191 217 2225
rect 4153 2191 4185 2225
rect 185 2092 4185 2191
rect 185 32 4185 92
<< polycont >>
rect 217 2191 4153 2225
<< locali >>
rect 104 2324 120 2358
rect 4250 2324 4266 2358
rect 201 2191 217 2225
rect 4153 2191 4169 2225
rect 121 2080 155 2096
rect 121 88 155 104
rect 4215 2080 4249 2096
rect 4215 88 4249 104
<< viali >>
rect 217 2191 4153 2225
rect 121 104 155 2080
rect 4215 104 4249 2080
<< metal1 >>
rect 205 2225 4165 2231
rect 205 2191 217 2225
rect 4153 2191 4165 2225
rect 205 2185 4165 2191
rect 115 2080 161 2092
rect 115 104 121 2080
rect 155 104 161 2080
rect 115 92 161 104
rect 4209 2080 4255 2092
rect 4209 104 4215 2080
rect 4249 104 4255 2080
rect 4209 92 4255 104
<< labels >>
rlabel metal1 115 92 161 2092 0 S
port 1 nsew
rlabel metal1 4209 92 4255 2092 0 D
port 2 nsew
rlabel metal1 205 2185 4165 2231 0 G
port 3 nsew
<< properties >>
string generator leaf/draw.tcl
<< end >>

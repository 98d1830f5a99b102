sdl_quiet: first strobe edge after a quiet spell against a settled edge, from rest and after 1 us
.option num_threads=1
.option klu bypass=1
.param coded=32 codee=128 codem=224
.include $ROOT/benches/lib/routes.spice
.include $ROOT/benches/lib/therm.spice

* SUPPLIES AND CODE LEVELS
Vdd vdd 0 {vdd}
Vsdl vdd_sdl 0 {vdd}
Vcodehi code_hi_src 0 {vdd}
Rcodehi code_hi_src code_hi 100
Vcodelo code_lo_src 0 0
Rcodelo code_lo_src code_lo 100

* STIMULUS
* The transient starts from the operating point with the strobe input resting low, as the
* receiver holds it while the line rests at ground, so the first group of ten 1 GHz periods
* shows the first edges after a spell of any length. The second group follows 1 us after the
* first group's last falling input edge. An inverter drives each in, so in rises where clk falls.
Vc1 clk1 0 pulse({vdd} 0 1n 50p 50p 450p 1n 10)
Vc2 clk clk1 pulse(0 {-vdd} 1010.5n 50p 50p 450p 1n 10)
Rclk clk clk_r 100
XNdrs s_in clk_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdrs s_in clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_s_in s_in 0 {route_rx_sdl}
XNdrq q_in clk_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdrq q_in clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_q_in q_in 0 {route_rx_sdl}

* TIME STEP
* Each trapezoid source sits on its own resistor and drives nothing else. Its corners, one
* pitch apart, are breakpoints. ngspice cuts the step at each and lets it double from there, so
* the step stays at about half the pitch or less (4.1 ps at the 8 ps pitch) from 0.5 ns before a
* group until 18.5 ns after it, and the step pattern there does not depend on what came before.
* The last output edge of a group comes about 17 ns after its start at ss_hot. During the idle
* spell the 5 ns ceiling and the truncation error control set the step. With only those the
* first edge after 20 ns came out 10 ps off a settled one at ss_cold (sdl-fine-stages.md).
.param pitch=8p
Vbp1 bp1 0 pulse(0 1 0.5n {pitch} {pitch} {pitch} {4 * pitch} {18.5n / (4 * pitch)})
Rbp1 bp1 0 1k
Vbp2 bp2 0 pulse(0 1 1010n {pitch} {pitch} {pitch} {4 * pitch} {18.5n / (4 * pitch)})
Rbp2 bp2 0 1k

* STROBE LINE (data, edge and master at three codes, all running) AND DQ LINE (sdl_dq at the
* lane's code 32); every selector at tap 0, as the lane's strobe at ss_cold and ss_hot
Xs s_in code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_hi code_hi s_outd s_oute
+ s_mpd_r s_mpd_f vdd_sdl 0 s_fd1 s_fd2 s_fd3
+ s_fd4 s_fd5 s_fd6 s_fd7 s_fd8 s_fd9 s_fd10 s_fd11 s_fd12 s_fd13 s_fd14 s_fd15 s_fd16 s_fd17 s_fd18
+ s_fd19 s_fd20 s_fd21 s_fd22 s_fd23 s_fd24 s_fd25 s_fd26 s_fd27 s_fd28 s_fd29 s_fd30 s_fd31 s_fd32
+ s_fd33 s_fd34 s_fd35 s_fd36 s_fd37 s_fd38 s_fd39 s_fd40 s_fd41 s_fd42 s_fd43 s_fd44 s_fd45 s_fd46
+ s_fd47 s_fd48 s_fd49 s_fd50 s_fd51 s_fd52 s_fd53 s_fd54 s_fd55 s_fd56 s_fd57 s_fd58 s_fd59 s_fd60
+ s_fd61 s_fd62 s_fd63 s_fd64 s_fd65 s_fd66 s_fd67 s_fd68 s_fd69 s_fd70 s_fd71 s_fd72 s_fd73 s_fd74
+ s_fd75 s_fd76 s_fd77 s_fd78 s_fd79 s_fd80 s_fd81 s_fd82 s_fd83 s_fd84 s_fd85 s_fd86 s_fd87 s_fd88
+ s_fd89 s_fd90 s_fd91 s_fd92 s_fd93 s_fd94 s_fd95 s_fd96 s_fd97 s_fd98 s_fd99 s_fd100 s_fd101
+ s_fd102 s_fd103 s_fd104 s_fd105 s_fd106 s_fd107 s_fd108 s_fd109 s_fd110 s_fd111 s_fd112 s_fd113
+ s_fd114 s_fd115 s_fd116 s_fd117 s_fd118 s_fd119 s_fd120 s_fd121 s_fd122 s_fd123 s_fd124 s_fd125
+ s_fd126 s_fd127 s_fd128 s_fd129 s_fd130 s_fd131 s_fd132 s_fd133 s_fd134 s_fd135 s_fd136 s_fd137
+ s_fd138 s_fd139 s_fd140 s_fd141 s_fd142 s_fd143 s_fd144 s_fd145 s_fd146 s_fd147 s_fd148 s_fd149
+ s_fd150 s_fd151 s_fd152 s_fd153 s_fd154 s_fd155 s_fd156 s_fd157 s_fd158 s_fd159 s_fd160 s_fd161
+ s_fd162 s_fd163 s_fd164 s_fd165 s_fd166 s_fd167 s_fd168 s_fd169 s_fd170 s_fd171 s_fd172 s_fd173
+ s_fd174 s_fd175 s_fd176 s_fd177 s_fd178 s_fd179 s_fd180 s_fd181 s_fd182 s_fd183 s_fd184 s_fd185
+ s_fd186 s_fd187 s_fd188 s_fd189 s_fd190 s_fd191 s_fd192 s_fd193 s_fd194 s_fd195 s_fd196 s_fd197
+ s_fd198 s_fd199 s_fd200 s_fd201 s_fd202 s_fd203 s_fd204 s_fd205 s_fd206 s_fd207 s_fd208 s_fd209
+ s_fd210 s_fd211 s_fd212 s_fd213 s_fd214 s_fd215 s_fd216 s_fd217 s_fd218 s_fd219 s_fd220 s_fd221
+ s_fd222 s_fd223 s_fd224 s_fd225 s_fd226 s_fd227 s_fd228 s_fd229 s_fd230 s_fd231 s_fd232 s_fd233
+ s_fd234 s_fd235 s_fd236 s_fd237 s_fd238 s_fd239 s_fd240 s_fd241 s_fd242 s_fd243 s_fd244 s_fd245
+ s_fd246 s_fd247 s_fd248 s_fd249 s_fd250 s_fd251 s_fd252 s_fd253 s_fd254 s_fd255 s_fe1 s_fe2 s_fe3
+ s_fe4 s_fe5 s_fe6 s_fe7 s_fe8 s_fe9 s_fe10 s_fe11 s_fe12 s_fe13 s_fe14 s_fe15 s_fe16 s_fe17 s_fe18
+ s_fe19 s_fe20 s_fe21 s_fe22 s_fe23 s_fe24 s_fe25 s_fe26 s_fe27 s_fe28 s_fe29 s_fe30 s_fe31 s_fe32
+ s_fe33 s_fe34 s_fe35 s_fe36 s_fe37 s_fe38 s_fe39 s_fe40 s_fe41 s_fe42 s_fe43 s_fe44 s_fe45 s_fe46
+ s_fe47 s_fe48 s_fe49 s_fe50 s_fe51 s_fe52 s_fe53 s_fe54 s_fe55 s_fe56 s_fe57 s_fe58 s_fe59 s_fe60
+ s_fe61 s_fe62 s_fe63 s_fe64 s_fe65 s_fe66 s_fe67 s_fe68 s_fe69 s_fe70 s_fe71 s_fe72 s_fe73 s_fe74
+ s_fe75 s_fe76 s_fe77 s_fe78 s_fe79 s_fe80 s_fe81 s_fe82 s_fe83 s_fe84 s_fe85 s_fe86 s_fe87 s_fe88
+ s_fe89 s_fe90 s_fe91 s_fe92 s_fe93 s_fe94 s_fe95 s_fe96 s_fe97 s_fe98 s_fe99 s_fe100 s_fe101
+ s_fe102 s_fe103 s_fe104 s_fe105 s_fe106 s_fe107 s_fe108 s_fe109 s_fe110 s_fe111 s_fe112 s_fe113
+ s_fe114 s_fe115 s_fe116 s_fe117 s_fe118 s_fe119 s_fe120 s_fe121 s_fe122 s_fe123 s_fe124 s_fe125
+ s_fe126 s_fe127 s_fe128 s_fe129 s_fe130 s_fe131 s_fe132 s_fe133 s_fe134 s_fe135 s_fe136 s_fe137
+ s_fe138 s_fe139 s_fe140 s_fe141 s_fe142 s_fe143 s_fe144 s_fe145 s_fe146 s_fe147 s_fe148 s_fe149
+ s_fe150 s_fe151 s_fe152 s_fe153 s_fe154 s_fe155 s_fe156 s_fe157 s_fe158 s_fe159 s_fe160 s_fe161
+ s_fe162 s_fe163 s_fe164 s_fe165 s_fe166 s_fe167 s_fe168 s_fe169 s_fe170 s_fe171 s_fe172 s_fe173
+ s_fe174 s_fe175 s_fe176 s_fe177 s_fe178 s_fe179 s_fe180 s_fe181 s_fe182 s_fe183 s_fe184 s_fe185
+ s_fe186 s_fe187 s_fe188 s_fe189 s_fe190 s_fe191 s_fe192 s_fe193 s_fe194 s_fe195 s_fe196 s_fe197
+ s_fe198 s_fe199 s_fe200 s_fe201 s_fe202 s_fe203 s_fe204 s_fe205 s_fe206 s_fe207 s_fe208 s_fe209
+ s_fe210 s_fe211 s_fe212 s_fe213 s_fe214 s_fe215 s_fe216 s_fe217 s_fe218 s_fe219 s_fe220 s_fe221
+ s_fe222 s_fe223 s_fe224 s_fe225 s_fe226 s_fe227 s_fe228 s_fe229 s_fe230 s_fe231 s_fe232 s_fe233
+ s_fe234 s_fe235 s_fe236 s_fe237 s_fe238 s_fe239 s_fe240 s_fe241 s_fe242 s_fe243 s_fe244 s_fe245
+ s_fe246 s_fe247 s_fe248 s_fe249 s_fe250 s_fe251 s_fe252 s_fe253 s_fe254 s_fe255 s_fm1 s_fm2 s_fm3
+ s_fm4 s_fm5 s_fm6 s_fm7 s_fm8 s_fm9 s_fm10 s_fm11 s_fm12 s_fm13 s_fm14 s_fm15 s_fm16 s_fm17 s_fm18
+ s_fm19 s_fm20 s_fm21 s_fm22 s_fm23 s_fm24 s_fm25 s_fm26 s_fm27 s_fm28 s_fm29 s_fm30 s_fm31 s_fm32
+ s_fm33 s_fm34 s_fm35 s_fm36 s_fm37 s_fm38 s_fm39 s_fm40 s_fm41 s_fm42 s_fm43 s_fm44 s_fm45 s_fm46
+ s_fm47 s_fm48 s_fm49 s_fm50 s_fm51 s_fm52 s_fm53 s_fm54 s_fm55 s_fm56 s_fm57 s_fm58 s_fm59 s_fm60
+ s_fm61 s_fm62 s_fm63 s_fm64 s_fm65 s_fm66 s_fm67 s_fm68 s_fm69 s_fm70 s_fm71 s_fm72 s_fm73 s_fm74
+ s_fm75 s_fm76 s_fm77 s_fm78 s_fm79 s_fm80 s_fm81 s_fm82 s_fm83 s_fm84 s_fm85 s_fm86 s_fm87 s_fm88
+ s_fm89 s_fm90 s_fm91 s_fm92 s_fm93 s_fm94 s_fm95 s_fm96 s_fm97 s_fm98 s_fm99 s_fm100 s_fm101
+ s_fm102 s_fm103 s_fm104 s_fm105 s_fm106 s_fm107 s_fm108 s_fm109 s_fm110 s_fm111 s_fm112 s_fm113
+ s_fm114 s_fm115 s_fm116 s_fm117 s_fm118 s_fm119 s_fm120 s_fm121 s_fm122 s_fm123 s_fm124 s_fm125
+ s_fm126 s_fm127 s_fm128 s_fm129 s_fm130 s_fm131 s_fm132 s_fm133 s_fm134 s_fm135 s_fm136 s_fm137
+ s_fm138 s_fm139 s_fm140 s_fm141 s_fm142 s_fm143 s_fm144 s_fm145 s_fm146 s_fm147 s_fm148 s_fm149
+ s_fm150 s_fm151 s_fm152 s_fm153 s_fm154 s_fm155 s_fm156 s_fm157 s_fm158 s_fm159 s_fm160 s_fm161
+ s_fm162 s_fm163 s_fm164 s_fm165 s_fm166 s_fm167 s_fm168 s_fm169 s_fm170 s_fm171 s_fm172 s_fm173
+ s_fm174 s_fm175 s_fm176 s_fm177 s_fm178 s_fm179 s_fm180 s_fm181 s_fm182 s_fm183 s_fm184 s_fm185
+ s_fm186 s_fm187 s_fm188 s_fm189 s_fm190 s_fm191 s_fm192 s_fm193 s_fm194 s_fm195 s_fm196 s_fm197
+ s_fm198 s_fm199 s_fm200 s_fm201 s_fm202 s_fm203 s_fm204 s_fm205 s_fm206 s_fm207 s_fm208 s_fm209
+ s_fm210 s_fm211 s_fm212 s_fm213 s_fm214 s_fm215 s_fm216 s_fm217 s_fm218 s_fm219 s_fm220 s_fm221
+ s_fm222 s_fm223 s_fm224 s_fm225 s_fm226 s_fm227 s_fm228 s_fm229 s_fm230 s_fm231 s_fm232 s_fm233
+ s_fm234 s_fm235 s_fm236 s_fm237 s_fm238 s_fm239 s_fm240 s_fm241 s_fm242 s_fm243 s_fm244 s_fm245
+ s_fm246 s_fm247 s_fm248 s_fm249 s_fm250 s_fm251 s_fm252 s_fm253 s_fm254 s_fm255 sdl
Xq q_in code_lo code_lo code_lo code_hi q_outd vdd_sdl 0 q_f1 q_f2 q_f3 q_f4 q_f5 q_f6 q_f7 q_f8
+ q_f9 q_f10 q_f11 q_f12 q_f13 q_f14 q_f15 q_f16 q_f17 q_f18 q_f19 q_f20 q_f21 q_f22 q_f23 q_f24
+ q_f25 q_f26 q_f27 q_f28 q_f29 q_f30 q_f31 q_f32 q_f33 q_f34 q_f35 q_f36 q_f37 q_f38 q_f39 q_f40
+ q_f41 q_f42 q_f43 q_f44 q_f45 q_f46 q_f47 q_f48 q_f49 q_f50 q_f51 q_f52 q_f53 q_f54 q_f55 q_f56
+ q_f57 q_f58 q_f59 q_f60 q_f61 q_f62 q_f63 q_f64 q_f65 q_f66 q_f67 q_f68 q_f69 q_f70 q_f71 q_f72
+ q_f73 q_f74 q_f75 q_f76 q_f77 q_f78 q_f79 q_f80 q_f81 q_f82 q_f83 q_f84 q_f85 q_f86 q_f87 q_f88
+ q_f89 q_f90 q_f91 q_f92 q_f93 q_f94 q_f95 q_f96 q_f97 q_f98 q_f99 q_f100 q_f101 q_f102 q_f103
+ q_f104 q_f105 q_f106 q_f107 q_f108 q_f109 q_f110 q_f111 q_f112 q_f113 q_f114 q_f115 q_f116 q_f117
+ q_f118 q_f119 q_f120 q_f121 q_f122 q_f123 q_f124 q_f125 q_f126 q_f127 q_f128 q_f129 q_f130 q_f131
+ q_f132 q_f133 q_f134 q_f135 q_f136 q_f137 q_f138 q_f139 q_f140 q_f141 q_f142 q_f143 q_f144 q_f145
+ q_f146 q_f147 q_f148 q_f149 q_f150 q_f151 q_f152 q_f153 q_f154 q_f155 q_f156 q_f157 q_f158 q_f159
+ q_f160 q_f161 q_f162 q_f163 q_f164 q_f165 q_f166 q_f167 q_f168 q_f169 q_f170 q_f171 q_f172 q_f173
+ q_f174 q_f175 q_f176 q_f177 q_f178 q_f179 q_f180 q_f181 q_f182 q_f183 q_f184 q_f185 q_f186 q_f187
+ q_f188 q_f189 q_f190 q_f191 q_f192 q_f193 q_f194 q_f195 q_f196 q_f197 q_f198 q_f199 q_f200 q_f201
+ q_f202 q_f203 q_f204 q_f205 q_f206 q_f207 q_f208 q_f209 q_f210 q_f211 q_f212 q_f213 q_f214 q_f215
+ q_f216 q_f217 q_f218 q_f219 q_f220 q_f221 q_f222 q_f223 q_f224 q_f225 q_f226 q_f227 q_f228 q_f229
+ q_f230 q_f231 q_f232 q_f233 q_f234 q_f235 q_f236 q_f237 q_f238 q_f239 q_f240 q_f241 q_f242 q_f243
+ q_f244 q_f245 q_f246 q_f247 q_f248 q_f249 q_f250 q_f251 q_f252 q_f253 q_f254 q_f255 sdl_dq

* THERMOMETER LINES
Xthsfd s_fd1 s_fd2 s_fd3 s_fd4 s_fd5 s_fd6 s_fd7 s_fd8 s_fd9 s_fd10 s_fd11 s_fd12 s_fd13 s_fd14
+ s_fd15 s_fd16 s_fd17 s_fd18 s_fd19 s_fd20 s_fd21 s_fd22 s_fd23 s_fd24 s_fd25 s_fd26 s_fd27 s_fd28
+ s_fd29 s_fd30 s_fd31 s_fd32 s_fd33 s_fd34 s_fd35 s_fd36 s_fd37 s_fd38 s_fd39 s_fd40 s_fd41 s_fd42
+ s_fd43 s_fd44 s_fd45 s_fd46 s_fd47 s_fd48 s_fd49 s_fd50 s_fd51 s_fd52 s_fd53 s_fd54 s_fd55 s_fd56
+ s_fd57 s_fd58 s_fd59 s_fd60 s_fd61 s_fd62 s_fd63 s_fd64 s_fd65 s_fd66 s_fd67 s_fd68 s_fd69 s_fd70
+ s_fd71 s_fd72 s_fd73 s_fd74 s_fd75 s_fd76 s_fd77 s_fd78 s_fd79 s_fd80 s_fd81 s_fd82 s_fd83 s_fd84
+ s_fd85 s_fd86 s_fd87 s_fd88 s_fd89 s_fd90 s_fd91 s_fd92 s_fd93 s_fd94 s_fd95 s_fd96 s_fd97 s_fd98
+ s_fd99 s_fd100 s_fd101 s_fd102 s_fd103 s_fd104 s_fd105 s_fd106 s_fd107 s_fd108 s_fd109 s_fd110
+ s_fd111 s_fd112 s_fd113 s_fd114 s_fd115 s_fd116 s_fd117 s_fd118 s_fd119 s_fd120 s_fd121 s_fd122
+ s_fd123 s_fd124 s_fd125 s_fd126 s_fd127 s_fd128 s_fd129 s_fd130 s_fd131 s_fd132 s_fd133 s_fd134
+ s_fd135 s_fd136 s_fd137 s_fd138 s_fd139 s_fd140 s_fd141 s_fd142 s_fd143 s_fd144 s_fd145 s_fd146
+ s_fd147 s_fd148 s_fd149 s_fd150 s_fd151 s_fd152 s_fd153 s_fd154 s_fd155 s_fd156 s_fd157 s_fd158
+ s_fd159 s_fd160 s_fd161 s_fd162 s_fd163 s_fd164 s_fd165 s_fd166 s_fd167 s_fd168 s_fd169 s_fd170
+ s_fd171 s_fd172 s_fd173 s_fd174 s_fd175 s_fd176 s_fd177 s_fd178 s_fd179 s_fd180 s_fd181 s_fd182
+ s_fd183 s_fd184 s_fd185 s_fd186 s_fd187 s_fd188 s_fd189 s_fd190 s_fd191 s_fd192 s_fd193 s_fd194
+ s_fd195 s_fd196 s_fd197 s_fd198 s_fd199 s_fd200 s_fd201 s_fd202 s_fd203 s_fd204 s_fd205 s_fd206
+ s_fd207 s_fd208 s_fd209 s_fd210 s_fd211 s_fd212 s_fd213 s_fd214 s_fd215 s_fd216 s_fd217 s_fd218
+ s_fd219 s_fd220 s_fd221 s_fd222 s_fd223 s_fd224 s_fd225 s_fd226 s_fd227 s_fd228 s_fd229 s_fd230
+ s_fd231 s_fd232 s_fd233 s_fd234 s_fd235 s_fd236 s_fd237 s_fd238 s_fd239 s_fd240 s_fd241 s_fd242
+ s_fd243 s_fd244 s_fd245 s_fd246 s_fd247 s_fd248 s_fd249 s_fd250 s_fd251 s_fd252 s_fd253 s_fd254
+ s_fd255 therm_static code={coded}
Xthsfe s_fe1 s_fe2 s_fe3 s_fe4 s_fe5 s_fe6 s_fe7 s_fe8 s_fe9 s_fe10 s_fe11 s_fe12 s_fe13 s_fe14
+ s_fe15 s_fe16 s_fe17 s_fe18 s_fe19 s_fe20 s_fe21 s_fe22 s_fe23 s_fe24 s_fe25 s_fe26 s_fe27 s_fe28
+ s_fe29 s_fe30 s_fe31 s_fe32 s_fe33 s_fe34 s_fe35 s_fe36 s_fe37 s_fe38 s_fe39 s_fe40 s_fe41 s_fe42
+ s_fe43 s_fe44 s_fe45 s_fe46 s_fe47 s_fe48 s_fe49 s_fe50 s_fe51 s_fe52 s_fe53 s_fe54 s_fe55 s_fe56
+ s_fe57 s_fe58 s_fe59 s_fe60 s_fe61 s_fe62 s_fe63 s_fe64 s_fe65 s_fe66 s_fe67 s_fe68 s_fe69 s_fe70
+ s_fe71 s_fe72 s_fe73 s_fe74 s_fe75 s_fe76 s_fe77 s_fe78 s_fe79 s_fe80 s_fe81 s_fe82 s_fe83 s_fe84
+ s_fe85 s_fe86 s_fe87 s_fe88 s_fe89 s_fe90 s_fe91 s_fe92 s_fe93 s_fe94 s_fe95 s_fe96 s_fe97 s_fe98
+ s_fe99 s_fe100 s_fe101 s_fe102 s_fe103 s_fe104 s_fe105 s_fe106 s_fe107 s_fe108 s_fe109 s_fe110
+ s_fe111 s_fe112 s_fe113 s_fe114 s_fe115 s_fe116 s_fe117 s_fe118 s_fe119 s_fe120 s_fe121 s_fe122
+ s_fe123 s_fe124 s_fe125 s_fe126 s_fe127 s_fe128 s_fe129 s_fe130 s_fe131 s_fe132 s_fe133 s_fe134
+ s_fe135 s_fe136 s_fe137 s_fe138 s_fe139 s_fe140 s_fe141 s_fe142 s_fe143 s_fe144 s_fe145 s_fe146
+ s_fe147 s_fe148 s_fe149 s_fe150 s_fe151 s_fe152 s_fe153 s_fe154 s_fe155 s_fe156 s_fe157 s_fe158
+ s_fe159 s_fe160 s_fe161 s_fe162 s_fe163 s_fe164 s_fe165 s_fe166 s_fe167 s_fe168 s_fe169 s_fe170
+ s_fe171 s_fe172 s_fe173 s_fe174 s_fe175 s_fe176 s_fe177 s_fe178 s_fe179 s_fe180 s_fe181 s_fe182
+ s_fe183 s_fe184 s_fe185 s_fe186 s_fe187 s_fe188 s_fe189 s_fe190 s_fe191 s_fe192 s_fe193 s_fe194
+ s_fe195 s_fe196 s_fe197 s_fe198 s_fe199 s_fe200 s_fe201 s_fe202 s_fe203 s_fe204 s_fe205 s_fe206
+ s_fe207 s_fe208 s_fe209 s_fe210 s_fe211 s_fe212 s_fe213 s_fe214 s_fe215 s_fe216 s_fe217 s_fe218
+ s_fe219 s_fe220 s_fe221 s_fe222 s_fe223 s_fe224 s_fe225 s_fe226 s_fe227 s_fe228 s_fe229 s_fe230
+ s_fe231 s_fe232 s_fe233 s_fe234 s_fe235 s_fe236 s_fe237 s_fe238 s_fe239 s_fe240 s_fe241 s_fe242
+ s_fe243 s_fe244 s_fe245 s_fe246 s_fe247 s_fe248 s_fe249 s_fe250 s_fe251 s_fe252 s_fe253 s_fe254
+ s_fe255 therm_static code={codee}
Xthsfm s_fm1 s_fm2 s_fm3 s_fm4 s_fm5 s_fm6 s_fm7 s_fm8 s_fm9 s_fm10 s_fm11 s_fm12 s_fm13 s_fm14
+ s_fm15 s_fm16 s_fm17 s_fm18 s_fm19 s_fm20 s_fm21 s_fm22 s_fm23 s_fm24 s_fm25 s_fm26 s_fm27 s_fm28
+ s_fm29 s_fm30 s_fm31 s_fm32 s_fm33 s_fm34 s_fm35 s_fm36 s_fm37 s_fm38 s_fm39 s_fm40 s_fm41 s_fm42
+ s_fm43 s_fm44 s_fm45 s_fm46 s_fm47 s_fm48 s_fm49 s_fm50 s_fm51 s_fm52 s_fm53 s_fm54 s_fm55 s_fm56
+ s_fm57 s_fm58 s_fm59 s_fm60 s_fm61 s_fm62 s_fm63 s_fm64 s_fm65 s_fm66 s_fm67 s_fm68 s_fm69 s_fm70
+ s_fm71 s_fm72 s_fm73 s_fm74 s_fm75 s_fm76 s_fm77 s_fm78 s_fm79 s_fm80 s_fm81 s_fm82 s_fm83 s_fm84
+ s_fm85 s_fm86 s_fm87 s_fm88 s_fm89 s_fm90 s_fm91 s_fm92 s_fm93 s_fm94 s_fm95 s_fm96 s_fm97 s_fm98
+ s_fm99 s_fm100 s_fm101 s_fm102 s_fm103 s_fm104 s_fm105 s_fm106 s_fm107 s_fm108 s_fm109 s_fm110
+ s_fm111 s_fm112 s_fm113 s_fm114 s_fm115 s_fm116 s_fm117 s_fm118 s_fm119 s_fm120 s_fm121 s_fm122
+ s_fm123 s_fm124 s_fm125 s_fm126 s_fm127 s_fm128 s_fm129 s_fm130 s_fm131 s_fm132 s_fm133 s_fm134
+ s_fm135 s_fm136 s_fm137 s_fm138 s_fm139 s_fm140 s_fm141 s_fm142 s_fm143 s_fm144 s_fm145 s_fm146
+ s_fm147 s_fm148 s_fm149 s_fm150 s_fm151 s_fm152 s_fm153 s_fm154 s_fm155 s_fm156 s_fm157 s_fm158
+ s_fm159 s_fm160 s_fm161 s_fm162 s_fm163 s_fm164 s_fm165 s_fm166 s_fm167 s_fm168 s_fm169 s_fm170
+ s_fm171 s_fm172 s_fm173 s_fm174 s_fm175 s_fm176 s_fm177 s_fm178 s_fm179 s_fm180 s_fm181 s_fm182
+ s_fm183 s_fm184 s_fm185 s_fm186 s_fm187 s_fm188 s_fm189 s_fm190 s_fm191 s_fm192 s_fm193 s_fm194
+ s_fm195 s_fm196 s_fm197 s_fm198 s_fm199 s_fm200 s_fm201 s_fm202 s_fm203 s_fm204 s_fm205 s_fm206
+ s_fm207 s_fm208 s_fm209 s_fm210 s_fm211 s_fm212 s_fm213 s_fm214 s_fm215 s_fm216 s_fm217 s_fm218
+ s_fm219 s_fm220 s_fm221 s_fm222 s_fm223 s_fm224 s_fm225 s_fm226 s_fm227 s_fm228 s_fm229 s_fm230
+ s_fm231 s_fm232 s_fm233 s_fm234 s_fm235 s_fm236 s_fm237 s_fm238 s_fm239 s_fm240 s_fm241 s_fm242
+ s_fm243 s_fm244 s_fm245 s_fm246 s_fm247 s_fm248 s_fm249 s_fm250 s_fm251 s_fm252 s_fm253 s_fm254
+ s_fm255 therm_static code={codem}
Xthq q_f1 q_f2 q_f3 q_f4 q_f5 q_f6 q_f7 q_f8 q_f9 q_f10 q_f11 q_f12 q_f13 q_f14 q_f15 q_f16 q_f17
+ q_f18 q_f19 q_f20 q_f21 q_f22 q_f23 q_f24 q_f25 q_f26 q_f27 q_f28 q_f29 q_f30 q_f31 q_f32 q_f33
+ q_f34 q_f35 q_f36 q_f37 q_f38 q_f39 q_f40 q_f41 q_f42 q_f43 q_f44 q_f45 q_f46 q_f47 q_f48 q_f49
+ q_f50 q_f51 q_f52 q_f53 q_f54 q_f55 q_f56 q_f57 q_f58 q_f59 q_f60 q_f61 q_f62 q_f63 q_f64 q_f65
+ q_f66 q_f67 q_f68 q_f69 q_f70 q_f71 q_f72 q_f73 q_f74 q_f75 q_f76 q_f77 q_f78 q_f79 q_f80 q_f81
+ q_f82 q_f83 q_f84 q_f85 q_f86 q_f87 q_f88 q_f89 q_f90 q_f91 q_f92 q_f93 q_f94 q_f95 q_f96 q_f97
+ q_f98 q_f99 q_f100 q_f101 q_f102 q_f103 q_f104 q_f105 q_f106 q_f107 q_f108 q_f109 q_f110 q_f111
+ q_f112 q_f113 q_f114 q_f115 q_f116 q_f117 q_f118 q_f119 q_f120 q_f121 q_f122 q_f123 q_f124 q_f125
+ q_f126 q_f127 q_f128 q_f129 q_f130 q_f131 q_f132 q_f133 q_f134 q_f135 q_f136 q_f137 q_f138 q_f139
+ q_f140 q_f141 q_f142 q_f143 q_f144 q_f145 q_f146 q_f147 q_f148 q_f149 q_f150 q_f151 q_f152 q_f153
+ q_f154 q_f155 q_f156 q_f157 q_f158 q_f159 q_f160 q_f161 q_f162 q_f163 q_f164 q_f165 q_f166 q_f167
+ q_f168 q_f169 q_f170 q_f171 q_f172 q_f173 q_f174 q_f175 q_f176 q_f177 q_f178 q_f179 q_f180 q_f181
+ q_f182 q_f183 q_f184 q_f185 q_f186 q_f187 q_f188 q_f189 q_f190 q_f191 q_f192 q_f193 q_f194 q_f195
+ q_f196 q_f197 q_f198 q_f199 q_f200 q_f201 q_f202 q_f203 q_f204 q_f205 q_f206 q_f207 q_f208 q_f209
+ q_f210 q_f211 q_f212 q_f213 q_f214 q_f215 q_f216 q_f217 q_f218 q_f219 q_f220 q_f221 q_f222 q_f223
+ q_f224 q_f225 q_f226 q_f227 q_f228 q_f229 q_f230 q_f231 q_f232 q_f233 q_f234 q_f235 q_f236 q_f237
+ q_f238 q_f239 q_f240 q_f241 q_f242 q_f243 q_f244 q_f245 q_f246 q_f247 q_f248 q_f249 q_f250 q_f251
+ q_f252 q_f253 q_f254 q_f255 therm_static code=32

* PHASE GENERATOR CLOCK INPUTS AND LOGIC INPUTS
.subckt pgload a vdd
XN b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw a 0 {route_sdl_pg}
.ends pgload
.subckt logicload a vdd
XN b a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw a 0 {route_logic}
.ends logicload
Xls_d s_outd vdd pgload
Xls_e s_oute vdd pgload
Xlq_d q_outd vdd pgload
Xls_r s_mpd_r vdd logicload
Xls_f s_mpd_f vdd logicload

.control
set noaskquit
save v(vdd) v(s_in) v(q_in) v(s_outd) v(s_oute) v(xs.outm) v(q_outd) v(bp1) v(bp2)
tran 10p 1028n 0 5n
let half = v(vdd)[0] / 2
let in_data = v(s_in)
let in_edge = v(s_in)
let in_master = v(s_in)
let in_dq = v(q_in)
let out_data = v(s_outd)
let out_edge = v(s_oute)
let out_master = v(xs.outm)
let out_dq = v(q_outd)
meas tran end_rest when v(bp1)=0.5 fall=last
meas tran end_1us when v(bp2)=0.5 fall=last

* MEASUREMENTS
* Input edges 1 to 10 start from rest, 11 to 20 follow 1 us of idle; output edge k belongs to
* input edge k while no edge is lost. Period 10 of a group is its settled edge, and the spread
* is the largest minus the smallest delay over periods 5 to 10 of both groups.
foreach section data edge master dq
  let vin = in_{$section}
  let vout = out_{$section}
  let rise = vector(20)
  let fall = vector(20)
  let index = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    meas tran delay trig vin val=$&half rise=$k targ vout val=$&half rise=$k
    let rise[index] = delay
    unlet delay
    meas tran delay trig vin val=$&half fall=$k targ vout val=$&half fall=$k
    let fall[index] = delay
    unlet delay
    let index = index + 1
  end
  meas tran last_rest when vout=$&half fall=10
  meas tran last_1us when vout=$&half fall=20
  if last_rest > end_rest or last_1us > end_1us
    echo "error: an output edge of $section falls after the fine time step has ended"
  end
  let rise = rise * 1e12
  let fall = fall * 1e12
  let value = rise[0] - rise[9]
  echo "first_rest_{$section}_rise_ps = $&value"
  let value = fall[0] - fall[9]
  echo "first_rest_{$section}_fall_ps = $&value"
  let value = rise[10] - rise[19]
  echo "first_1us_{$section}_rise_ps = $&value"
  let value = fall[10] - fall[19]
  echo "first_1us_{$section}_fall_ps = $&value"
  let value = rise[19]
  echo "settled_{$section}_rise_ps = $&value"
  let value = fall[19]
  echo "settled_{$section}_fall_ps = $&value"
  let high = vecmax(rise[4,9])
  let low = vecmin(rise[4,9])
  if vecmax(rise[14,19]) > high
    let high = vecmax(rise[14,19])
  end
  if vecmin(rise[14,19]) < low
    let low = vecmin(rise[14,19])
  end
  let value = high - low
  echo "spread_{$section}_rise_ps = $&value"
  let high = vecmax(fall[4,9])
  let low = vecmin(fall[4,9])
  if vecmax(fall[14,19]) > high
    let high = vecmax(fall[14,19])
  end
  if vecmin(fall[14,19]) < low
    let low = vecmin(fall[14,19])
  end
  let value = high - low
  echo "spread_{$section}_fall_ps = $&value"
  if abs(rise[0] - rise[9]) > 500 or abs(fall[0] - fall[9]) > 500 or abs(rise[10] - rise[19]) > 500 or abs(fall[10] - fall[19]) > 500
    echo "error: a first edge of $section is half a period off, so an edge was lost or added"
  end
end
.endc
.end

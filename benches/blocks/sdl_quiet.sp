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

* STROBE INSTANCE (data, edge and master at three codes, all running) AND DQ INSTANCE (data at
* the lane's code 32, the edge and master sections disabled); both selectors at tap 0, as the
* lane's strobe at ss_cold and ss_hot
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
Xq q_in code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo q_outd q_oute
+ q_mpd_r q_mpd_f vdd_sdl 0 q_fd1 q_fd2 q_fd3
+ q_fd4 q_fd5 q_fd6 q_fd7 q_fd8 q_fd9 q_fd10 q_fd11 q_fd12 q_fd13 q_fd14 q_fd15 q_fd16 q_fd17 q_fd18
+ q_fd19 q_fd20 q_fd21 q_fd22 q_fd23 q_fd24 q_fd25 q_fd26 q_fd27 q_fd28 q_fd29 q_fd30 q_fd31 q_fd32
+ q_fd33 q_fd34 q_fd35 q_fd36 q_fd37 q_fd38 q_fd39 q_fd40 q_fd41 q_fd42 q_fd43 q_fd44 q_fd45 q_fd46
+ q_fd47 q_fd48 q_fd49 q_fd50 q_fd51 q_fd52 q_fd53 q_fd54 q_fd55 q_fd56 q_fd57 q_fd58 q_fd59 q_fd60
+ q_fd61 q_fd62 q_fd63 q_fd64 q_fd65 q_fd66 q_fd67 q_fd68 q_fd69 q_fd70 q_fd71 q_fd72 q_fd73 q_fd74
+ q_fd75 q_fd76 q_fd77 q_fd78 q_fd79 q_fd80 q_fd81 q_fd82 q_fd83 q_fd84 q_fd85 q_fd86 q_fd87 q_fd88
+ q_fd89 q_fd90 q_fd91 q_fd92 q_fd93 q_fd94 q_fd95 q_fd96 q_fd97 q_fd98 q_fd99 q_fd100 q_fd101
+ q_fd102 q_fd103 q_fd104 q_fd105 q_fd106 q_fd107 q_fd108 q_fd109 q_fd110 q_fd111 q_fd112 q_fd113
+ q_fd114 q_fd115 q_fd116 q_fd117 q_fd118 q_fd119 q_fd120 q_fd121 q_fd122 q_fd123 q_fd124 q_fd125
+ q_fd126 q_fd127 q_fd128 q_fd129 q_fd130 q_fd131 q_fd132 q_fd133 q_fd134 q_fd135 q_fd136 q_fd137
+ q_fd138 q_fd139 q_fd140 q_fd141 q_fd142 q_fd143 q_fd144 q_fd145 q_fd146 q_fd147 q_fd148 q_fd149
+ q_fd150 q_fd151 q_fd152 q_fd153 q_fd154 q_fd155 q_fd156 q_fd157 q_fd158 q_fd159 q_fd160 q_fd161
+ q_fd162 q_fd163 q_fd164 q_fd165 q_fd166 q_fd167 q_fd168 q_fd169 q_fd170 q_fd171 q_fd172 q_fd173
+ q_fd174 q_fd175 q_fd176 q_fd177 q_fd178 q_fd179 q_fd180 q_fd181 q_fd182 q_fd183 q_fd184 q_fd185
+ q_fd186 q_fd187 q_fd188 q_fd189 q_fd190 q_fd191 q_fd192 q_fd193 q_fd194 q_fd195 q_fd196 q_fd197
+ q_fd198 q_fd199 q_fd200 q_fd201 q_fd202 q_fd203 q_fd204 q_fd205 q_fd206 q_fd207 q_fd208 q_fd209
+ q_fd210 q_fd211 q_fd212 q_fd213 q_fd214 q_fd215 q_fd216 q_fd217 q_fd218 q_fd219 q_fd220 q_fd221
+ q_fd222 q_fd223 q_fd224 q_fd225 q_fd226 q_fd227 q_fd228 q_fd229 q_fd230 q_fd231 q_fd232 q_fd233
+ q_fd234 q_fd235 q_fd236 q_fd237 q_fd238 q_fd239 q_fd240 q_fd241 q_fd242 q_fd243 q_fd244 q_fd245
+ q_fd246 q_fd247 q_fd248 q_fd249 q_fd250 q_fd251 q_fd252 q_fd253 q_fd254 q_fd255 q_fe1 q_fe2 q_fe3
+ q_fe4 q_fe5 q_fe6 q_fe7 q_fe8 q_fe9 q_fe10 q_fe11 q_fe12 q_fe13 q_fe14 q_fe15 q_fe16 q_fe17 q_fe18
+ q_fe19 q_fe20 q_fe21 q_fe22 q_fe23 q_fe24 q_fe25 q_fe26 q_fe27 q_fe28 q_fe29 q_fe30 q_fe31 q_fe32
+ q_fe33 q_fe34 q_fe35 q_fe36 q_fe37 q_fe38 q_fe39 q_fe40 q_fe41 q_fe42 q_fe43 q_fe44 q_fe45 q_fe46
+ q_fe47 q_fe48 q_fe49 q_fe50 q_fe51 q_fe52 q_fe53 q_fe54 q_fe55 q_fe56 q_fe57 q_fe58 q_fe59 q_fe60
+ q_fe61 q_fe62 q_fe63 q_fe64 q_fe65 q_fe66 q_fe67 q_fe68 q_fe69 q_fe70 q_fe71 q_fe72 q_fe73 q_fe74
+ q_fe75 q_fe76 q_fe77 q_fe78 q_fe79 q_fe80 q_fe81 q_fe82 q_fe83 q_fe84 q_fe85 q_fe86 q_fe87 q_fe88
+ q_fe89 q_fe90 q_fe91 q_fe92 q_fe93 q_fe94 q_fe95 q_fe96 q_fe97 q_fe98 q_fe99 q_fe100 q_fe101
+ q_fe102 q_fe103 q_fe104 q_fe105 q_fe106 q_fe107 q_fe108 q_fe109 q_fe110 q_fe111 q_fe112 q_fe113
+ q_fe114 q_fe115 q_fe116 q_fe117 q_fe118 q_fe119 q_fe120 q_fe121 q_fe122 q_fe123 q_fe124 q_fe125
+ q_fe126 q_fe127 q_fe128 q_fe129 q_fe130 q_fe131 q_fe132 q_fe133 q_fe134 q_fe135 q_fe136 q_fe137
+ q_fe138 q_fe139 q_fe140 q_fe141 q_fe142 q_fe143 q_fe144 q_fe145 q_fe146 q_fe147 q_fe148 q_fe149
+ q_fe150 q_fe151 q_fe152 q_fe153 q_fe154 q_fe155 q_fe156 q_fe157 q_fe158 q_fe159 q_fe160 q_fe161
+ q_fe162 q_fe163 q_fe164 q_fe165 q_fe166 q_fe167 q_fe168 q_fe169 q_fe170 q_fe171 q_fe172 q_fe173
+ q_fe174 q_fe175 q_fe176 q_fe177 q_fe178 q_fe179 q_fe180 q_fe181 q_fe182 q_fe183 q_fe184 q_fe185
+ q_fe186 q_fe187 q_fe188 q_fe189 q_fe190 q_fe191 q_fe192 q_fe193 q_fe194 q_fe195 q_fe196 q_fe197
+ q_fe198 q_fe199 q_fe200 q_fe201 q_fe202 q_fe203 q_fe204 q_fe205 q_fe206 q_fe207 q_fe208 q_fe209
+ q_fe210 q_fe211 q_fe212 q_fe213 q_fe214 q_fe215 q_fe216 q_fe217 q_fe218 q_fe219 q_fe220 q_fe221
+ q_fe222 q_fe223 q_fe224 q_fe225 q_fe226 q_fe227 q_fe228 q_fe229 q_fe230 q_fe231 q_fe232 q_fe233
+ q_fe234 q_fe235 q_fe236 q_fe237 q_fe238 q_fe239 q_fe240 q_fe241 q_fe242 q_fe243 q_fe244 q_fe245
+ q_fe246 q_fe247 q_fe248 q_fe249 q_fe250 q_fe251 q_fe252 q_fe253 q_fe254 q_fe255 q_fm1 q_fm2 q_fm3
+ q_fm4 q_fm5 q_fm6 q_fm7 q_fm8 q_fm9 q_fm10 q_fm11 q_fm12 q_fm13 q_fm14 q_fm15 q_fm16 q_fm17 q_fm18
+ q_fm19 q_fm20 q_fm21 q_fm22 q_fm23 q_fm24 q_fm25 q_fm26 q_fm27 q_fm28 q_fm29 q_fm30 q_fm31 q_fm32
+ q_fm33 q_fm34 q_fm35 q_fm36 q_fm37 q_fm38 q_fm39 q_fm40 q_fm41 q_fm42 q_fm43 q_fm44 q_fm45 q_fm46
+ q_fm47 q_fm48 q_fm49 q_fm50 q_fm51 q_fm52 q_fm53 q_fm54 q_fm55 q_fm56 q_fm57 q_fm58 q_fm59 q_fm60
+ q_fm61 q_fm62 q_fm63 q_fm64 q_fm65 q_fm66 q_fm67 q_fm68 q_fm69 q_fm70 q_fm71 q_fm72 q_fm73 q_fm74
+ q_fm75 q_fm76 q_fm77 q_fm78 q_fm79 q_fm80 q_fm81 q_fm82 q_fm83 q_fm84 q_fm85 q_fm86 q_fm87 q_fm88
+ q_fm89 q_fm90 q_fm91 q_fm92 q_fm93 q_fm94 q_fm95 q_fm96 q_fm97 q_fm98 q_fm99 q_fm100 q_fm101
+ q_fm102 q_fm103 q_fm104 q_fm105 q_fm106 q_fm107 q_fm108 q_fm109 q_fm110 q_fm111 q_fm112 q_fm113
+ q_fm114 q_fm115 q_fm116 q_fm117 q_fm118 q_fm119 q_fm120 q_fm121 q_fm122 q_fm123 q_fm124 q_fm125
+ q_fm126 q_fm127 q_fm128 q_fm129 q_fm130 q_fm131 q_fm132 q_fm133 q_fm134 q_fm135 q_fm136 q_fm137
+ q_fm138 q_fm139 q_fm140 q_fm141 q_fm142 q_fm143 q_fm144 q_fm145 q_fm146 q_fm147 q_fm148 q_fm149
+ q_fm150 q_fm151 q_fm152 q_fm153 q_fm154 q_fm155 q_fm156 q_fm157 q_fm158 q_fm159 q_fm160 q_fm161
+ q_fm162 q_fm163 q_fm164 q_fm165 q_fm166 q_fm167 q_fm168 q_fm169 q_fm170 q_fm171 q_fm172 q_fm173
+ q_fm174 q_fm175 q_fm176 q_fm177 q_fm178 q_fm179 q_fm180 q_fm181 q_fm182 q_fm183 q_fm184 q_fm185
+ q_fm186 q_fm187 q_fm188 q_fm189 q_fm190 q_fm191 q_fm192 q_fm193 q_fm194 q_fm195 q_fm196 q_fm197
+ q_fm198 q_fm199 q_fm200 q_fm201 q_fm202 q_fm203 q_fm204 q_fm205 q_fm206 q_fm207 q_fm208 q_fm209
+ q_fm210 q_fm211 q_fm212 q_fm213 q_fm214 q_fm215 q_fm216 q_fm217 q_fm218 q_fm219 q_fm220 q_fm221
+ q_fm222 q_fm223 q_fm224 q_fm225 q_fm226 q_fm227 q_fm228 q_fm229 q_fm230 q_fm231 q_fm232 q_fm233
+ q_fm234 q_fm235 q_fm236 q_fm237 q_fm238 q_fm239 q_fm240 q_fm241 q_fm242 q_fm243 q_fm244 q_fm245
+ q_fm246 q_fm247 q_fm248 q_fm249 q_fm250 q_fm251 q_fm252 q_fm253 q_fm254 q_fm255 sdl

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
Xthqfd q_fd1 q_fd2 q_fd3 q_fd4 q_fd5 q_fd6 q_fd7 q_fd8 q_fd9 q_fd10 q_fd11 q_fd12 q_fd13 q_fd14
+ q_fd15 q_fd16 q_fd17 q_fd18 q_fd19 q_fd20 q_fd21 q_fd22 q_fd23 q_fd24 q_fd25 q_fd26 q_fd27 q_fd28
+ q_fd29 q_fd30 q_fd31 q_fd32 q_fd33 q_fd34 q_fd35 q_fd36 q_fd37 q_fd38 q_fd39 q_fd40 q_fd41 q_fd42
+ q_fd43 q_fd44 q_fd45 q_fd46 q_fd47 q_fd48 q_fd49 q_fd50 q_fd51 q_fd52 q_fd53 q_fd54 q_fd55 q_fd56
+ q_fd57 q_fd58 q_fd59 q_fd60 q_fd61 q_fd62 q_fd63 q_fd64 q_fd65 q_fd66 q_fd67 q_fd68 q_fd69 q_fd70
+ q_fd71 q_fd72 q_fd73 q_fd74 q_fd75 q_fd76 q_fd77 q_fd78 q_fd79 q_fd80 q_fd81 q_fd82 q_fd83 q_fd84
+ q_fd85 q_fd86 q_fd87 q_fd88 q_fd89 q_fd90 q_fd91 q_fd92 q_fd93 q_fd94 q_fd95 q_fd96 q_fd97 q_fd98
+ q_fd99 q_fd100 q_fd101 q_fd102 q_fd103 q_fd104 q_fd105 q_fd106 q_fd107 q_fd108 q_fd109 q_fd110
+ q_fd111 q_fd112 q_fd113 q_fd114 q_fd115 q_fd116 q_fd117 q_fd118 q_fd119 q_fd120 q_fd121 q_fd122
+ q_fd123 q_fd124 q_fd125 q_fd126 q_fd127 q_fd128 q_fd129 q_fd130 q_fd131 q_fd132 q_fd133 q_fd134
+ q_fd135 q_fd136 q_fd137 q_fd138 q_fd139 q_fd140 q_fd141 q_fd142 q_fd143 q_fd144 q_fd145 q_fd146
+ q_fd147 q_fd148 q_fd149 q_fd150 q_fd151 q_fd152 q_fd153 q_fd154 q_fd155 q_fd156 q_fd157 q_fd158
+ q_fd159 q_fd160 q_fd161 q_fd162 q_fd163 q_fd164 q_fd165 q_fd166 q_fd167 q_fd168 q_fd169 q_fd170
+ q_fd171 q_fd172 q_fd173 q_fd174 q_fd175 q_fd176 q_fd177 q_fd178 q_fd179 q_fd180 q_fd181 q_fd182
+ q_fd183 q_fd184 q_fd185 q_fd186 q_fd187 q_fd188 q_fd189 q_fd190 q_fd191 q_fd192 q_fd193 q_fd194
+ q_fd195 q_fd196 q_fd197 q_fd198 q_fd199 q_fd200 q_fd201 q_fd202 q_fd203 q_fd204 q_fd205 q_fd206
+ q_fd207 q_fd208 q_fd209 q_fd210 q_fd211 q_fd212 q_fd213 q_fd214 q_fd215 q_fd216 q_fd217 q_fd218
+ q_fd219 q_fd220 q_fd221 q_fd222 q_fd223 q_fd224 q_fd225 q_fd226 q_fd227 q_fd228 q_fd229 q_fd230
+ q_fd231 q_fd232 q_fd233 q_fd234 q_fd235 q_fd236 q_fd237 q_fd238 q_fd239 q_fd240 q_fd241 q_fd242
+ q_fd243 q_fd244 q_fd245 q_fd246 q_fd247 q_fd248 q_fd249 q_fd250 q_fd251 q_fd252 q_fd253 q_fd254
+ q_fd255 therm_static code=32
Xthqfe q_fe1 q_fe2 q_fe3 q_fe4 q_fe5 q_fe6 q_fe7 q_fe8 q_fe9 q_fe10 q_fe11 q_fe12 q_fe13 q_fe14
+ q_fe15 q_fe16 q_fe17 q_fe18 q_fe19 q_fe20 q_fe21 q_fe22 q_fe23 q_fe24 q_fe25 q_fe26 q_fe27 q_fe28
+ q_fe29 q_fe30 q_fe31 q_fe32 q_fe33 q_fe34 q_fe35 q_fe36 q_fe37 q_fe38 q_fe39 q_fe40 q_fe41 q_fe42
+ q_fe43 q_fe44 q_fe45 q_fe46 q_fe47 q_fe48 q_fe49 q_fe50 q_fe51 q_fe52 q_fe53 q_fe54 q_fe55 q_fe56
+ q_fe57 q_fe58 q_fe59 q_fe60 q_fe61 q_fe62 q_fe63 q_fe64 q_fe65 q_fe66 q_fe67 q_fe68 q_fe69 q_fe70
+ q_fe71 q_fe72 q_fe73 q_fe74 q_fe75 q_fe76 q_fe77 q_fe78 q_fe79 q_fe80 q_fe81 q_fe82 q_fe83 q_fe84
+ q_fe85 q_fe86 q_fe87 q_fe88 q_fe89 q_fe90 q_fe91 q_fe92 q_fe93 q_fe94 q_fe95 q_fe96 q_fe97 q_fe98
+ q_fe99 q_fe100 q_fe101 q_fe102 q_fe103 q_fe104 q_fe105 q_fe106 q_fe107 q_fe108 q_fe109 q_fe110
+ q_fe111 q_fe112 q_fe113 q_fe114 q_fe115 q_fe116 q_fe117 q_fe118 q_fe119 q_fe120 q_fe121 q_fe122
+ q_fe123 q_fe124 q_fe125 q_fe126 q_fe127 q_fe128 q_fe129 q_fe130 q_fe131 q_fe132 q_fe133 q_fe134
+ q_fe135 q_fe136 q_fe137 q_fe138 q_fe139 q_fe140 q_fe141 q_fe142 q_fe143 q_fe144 q_fe145 q_fe146
+ q_fe147 q_fe148 q_fe149 q_fe150 q_fe151 q_fe152 q_fe153 q_fe154 q_fe155 q_fe156 q_fe157 q_fe158
+ q_fe159 q_fe160 q_fe161 q_fe162 q_fe163 q_fe164 q_fe165 q_fe166 q_fe167 q_fe168 q_fe169 q_fe170
+ q_fe171 q_fe172 q_fe173 q_fe174 q_fe175 q_fe176 q_fe177 q_fe178 q_fe179 q_fe180 q_fe181 q_fe182
+ q_fe183 q_fe184 q_fe185 q_fe186 q_fe187 q_fe188 q_fe189 q_fe190 q_fe191 q_fe192 q_fe193 q_fe194
+ q_fe195 q_fe196 q_fe197 q_fe198 q_fe199 q_fe200 q_fe201 q_fe202 q_fe203 q_fe204 q_fe205 q_fe206
+ q_fe207 q_fe208 q_fe209 q_fe210 q_fe211 q_fe212 q_fe213 q_fe214 q_fe215 q_fe216 q_fe217 q_fe218
+ q_fe219 q_fe220 q_fe221 q_fe222 q_fe223 q_fe224 q_fe225 q_fe226 q_fe227 q_fe228 q_fe229 q_fe230
+ q_fe231 q_fe232 q_fe233 q_fe234 q_fe235 q_fe236 q_fe237 q_fe238 q_fe239 q_fe240 q_fe241 q_fe242
+ q_fe243 q_fe244 q_fe245 q_fe246 q_fe247 q_fe248 q_fe249 q_fe250 q_fe251 q_fe252 q_fe253 q_fe254
+ q_fe255 therm_static code=0
Xthqfm q_fm1 q_fm2 q_fm3 q_fm4 q_fm5 q_fm6 q_fm7 q_fm8 q_fm9 q_fm10 q_fm11 q_fm12 q_fm13 q_fm14
+ q_fm15 q_fm16 q_fm17 q_fm18 q_fm19 q_fm20 q_fm21 q_fm22 q_fm23 q_fm24 q_fm25 q_fm26 q_fm27 q_fm28
+ q_fm29 q_fm30 q_fm31 q_fm32 q_fm33 q_fm34 q_fm35 q_fm36 q_fm37 q_fm38 q_fm39 q_fm40 q_fm41 q_fm42
+ q_fm43 q_fm44 q_fm45 q_fm46 q_fm47 q_fm48 q_fm49 q_fm50 q_fm51 q_fm52 q_fm53 q_fm54 q_fm55 q_fm56
+ q_fm57 q_fm58 q_fm59 q_fm60 q_fm61 q_fm62 q_fm63 q_fm64 q_fm65 q_fm66 q_fm67 q_fm68 q_fm69 q_fm70
+ q_fm71 q_fm72 q_fm73 q_fm74 q_fm75 q_fm76 q_fm77 q_fm78 q_fm79 q_fm80 q_fm81 q_fm82 q_fm83 q_fm84
+ q_fm85 q_fm86 q_fm87 q_fm88 q_fm89 q_fm90 q_fm91 q_fm92 q_fm93 q_fm94 q_fm95 q_fm96 q_fm97 q_fm98
+ q_fm99 q_fm100 q_fm101 q_fm102 q_fm103 q_fm104 q_fm105 q_fm106 q_fm107 q_fm108 q_fm109 q_fm110
+ q_fm111 q_fm112 q_fm113 q_fm114 q_fm115 q_fm116 q_fm117 q_fm118 q_fm119 q_fm120 q_fm121 q_fm122
+ q_fm123 q_fm124 q_fm125 q_fm126 q_fm127 q_fm128 q_fm129 q_fm130 q_fm131 q_fm132 q_fm133 q_fm134
+ q_fm135 q_fm136 q_fm137 q_fm138 q_fm139 q_fm140 q_fm141 q_fm142 q_fm143 q_fm144 q_fm145 q_fm146
+ q_fm147 q_fm148 q_fm149 q_fm150 q_fm151 q_fm152 q_fm153 q_fm154 q_fm155 q_fm156 q_fm157 q_fm158
+ q_fm159 q_fm160 q_fm161 q_fm162 q_fm163 q_fm164 q_fm165 q_fm166 q_fm167 q_fm168 q_fm169 q_fm170
+ q_fm171 q_fm172 q_fm173 q_fm174 q_fm175 q_fm176 q_fm177 q_fm178 q_fm179 q_fm180 q_fm181 q_fm182
+ q_fm183 q_fm184 q_fm185 q_fm186 q_fm187 q_fm188 q_fm189 q_fm190 q_fm191 q_fm192 q_fm193 q_fm194
+ q_fm195 q_fm196 q_fm197 q_fm198 q_fm199 q_fm200 q_fm201 q_fm202 q_fm203 q_fm204 q_fm205 q_fm206
+ q_fm207 q_fm208 q_fm209 q_fm210 q_fm211 q_fm212 q_fm213 q_fm214 q_fm215 q_fm216 q_fm217 q_fm218
+ q_fm219 q_fm220 q_fm221 q_fm222 q_fm223 q_fm224 q_fm225 q_fm226 q_fm227 q_fm228 q_fm229 q_fm230
+ q_fm231 q_fm232 q_fm233 q_fm234 q_fm235 q_fm236 q_fm237 q_fm238 q_fm239 q_fm240 q_fm241 q_fm242
+ q_fm243 q_fm244 q_fm245 q_fm246 q_fm247 q_fm248 q_fm249 q_fm250 q_fm251 q_fm252 q_fm253 q_fm254
+ q_fm255 therm_static code=0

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
Xlq_e q_oute vdd pgload
Xls_r s_mpd_r vdd logicload
Xls_f s_mpd_f vdd logicload
Cw_q_mpd_r q_mpd_r 0 {route_logic}
Cw_q_mpd_f q_mpd_f 0 {route_logic}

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

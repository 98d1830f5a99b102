sdl_mpd: master phase detector flops of the sdl under the lane's strobe, master code as a parameter
.option num_threads=1
.option klu
.param codem=0
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/routes.spice
.include $ROOT/benches/lib/therm.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
* set to the link's mid-swing before the run
Vref vref 0 0.14
Vcodehi code_hi_src 0 {vdd}
Rcodehi code_hi_src code_hi 100
Vcodelo code_lo_src 0 0
Rcodelo code_lo_src code_lo 100

* STROBE SOURCE
* 1 GHz from 2 ns, 40 ps edges behind 100 ohm, like the lane's bench sources
Vdqs dqs_src 0 pulse(0 {vdd} 2n 40p 40p 460p 1n)
Rdqs dqs_src dqs_din 100

* DQS LINK
Xdrv dqs_din dqs_pad_tx vddq vdd 0 txdrv
Xpadtx dqs_pad_tx pad
Xline dqs_pad_tx dqs_pad_rx line_dqs
Xpadrx dqs_pad_rx pad
Xodt dqs_pad_rx 0 odt
Xrx dqs_pad_rx vref dqs_rxp dqs_rxn vdd 0 rx
Cw_dqs_rxp dqs_rxp 0 {route_rx_sdl}
* unused receiver output, loaded as in the lane
XNrxn dqs_rxn_load dqs_rxn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPrxn dqs_rxn_load dqs_rxn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dqs_rxn dqs_rxn 0 20f

* DELAY LINE
* Both taps 0, data section at code 0, edge section disabled, master section at codem.
* The edge section loads neither outd nor outm, so it is left at rest to save run time.
Xsdl dqs_rxp code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_hi outd oute mpd_r
+ mpd_f vdd 0 code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo fm1 fm2 fm3 fm4 fm5 fm6 fm7 fm8
+ fm9 fm10 fm11 fm12 fm13 fm14 fm15 fm16 fm17 fm18 fm19 fm20 fm21 fm22 fm23 fm24 fm25 fm26 fm27 fm28
+ fm29 fm30 fm31 fm32 fm33 fm34 fm35 fm36 fm37 fm38 fm39 fm40 fm41 fm42 fm43 fm44 fm45 fm46 fm47
+ fm48 fm49 fm50 fm51 fm52 fm53 fm54 fm55 fm56 fm57 fm58 fm59 fm60 fm61 fm62 fm63 fm64 fm65 fm66
+ fm67 fm68 fm69 fm70 fm71 fm72 fm73 fm74 fm75 fm76 fm77 fm78 fm79 fm80 fm81 fm82 fm83 fm84 fm85
+ fm86 fm87 fm88 fm89 fm90 fm91 fm92 fm93 fm94 fm95 fm96 fm97 fm98 fm99 fm100 fm101 fm102 fm103
+ fm104 fm105 fm106 fm107 fm108 fm109 fm110 fm111 fm112 fm113 fm114 fm115 fm116 fm117 fm118 fm119
+ fm120 fm121 fm122 fm123 fm124 fm125 fm126 fm127 fm128 fm129 fm130 fm131 fm132 fm133 fm134 fm135
+ fm136 fm137 fm138 fm139 fm140 fm141 fm142 fm143 fm144 fm145 fm146 fm147 fm148 fm149 fm150 fm151
+ fm152 fm153 fm154 fm155 fm156 fm157 fm158 fm159 fm160 fm161 fm162 fm163 fm164 fm165 fm166 fm167
+ fm168 fm169 fm170 fm171 fm172 fm173 fm174 fm175 fm176 fm177 fm178 fm179 fm180 fm181 fm182 fm183
+ fm184 fm185 fm186 fm187 fm188 fm189 fm190 fm191 fm192 fm193 fm194 fm195 fm196 fm197 fm198 fm199
+ fm200 fm201 fm202 fm203 fm204 fm205 fm206 fm207 fm208 fm209 fm210 fm211 fm212 fm213 fm214 fm215
+ fm216 fm217 fm218 fm219 fm220 fm221 fm222 fm223 fm224 fm225 fm226 fm227 fm228 fm229 fm230 fm231
+ fm232 fm233 fm234 fm235 fm236 fm237 fm238 fm239 fm240 fm241 fm242 fm243 fm244 fm245 fm246 fm247
+ fm248 fm249 fm250 fm251 fm252 fm253 fm254 fm255 sdl

* MASTER THERMOMETER LINES
Xthm fm1 fm2 fm3 fm4 fm5 fm6 fm7 fm8 fm9 fm10 fm11 fm12 fm13 fm14 fm15 fm16 fm17 fm18 fm19 fm20 fm21
+ fm22 fm23 fm24 fm25 fm26 fm27 fm28 fm29 fm30 fm31 fm32 fm33 fm34 fm35 fm36 fm37 fm38 fm39 fm40
+ fm41 fm42 fm43 fm44 fm45 fm46 fm47 fm48 fm49 fm50 fm51 fm52 fm53 fm54 fm55 fm56 fm57 fm58 fm59
+ fm60 fm61 fm62 fm63 fm64 fm65 fm66 fm67 fm68 fm69 fm70 fm71 fm72 fm73 fm74 fm75 fm76 fm77 fm78
+ fm79 fm80 fm81 fm82 fm83 fm84 fm85 fm86 fm87 fm88 fm89 fm90 fm91 fm92 fm93 fm94 fm95 fm96 fm97
+ fm98 fm99 fm100 fm101 fm102 fm103 fm104 fm105 fm106 fm107 fm108 fm109 fm110 fm111 fm112 fm113
+ fm114 fm115 fm116 fm117 fm118 fm119 fm120 fm121 fm122 fm123 fm124 fm125 fm126 fm127 fm128 fm129
+ fm130 fm131 fm132 fm133 fm134 fm135 fm136 fm137 fm138 fm139 fm140 fm141 fm142 fm143 fm144 fm145
+ fm146 fm147 fm148 fm149 fm150 fm151 fm152 fm153 fm154 fm155 fm156 fm157 fm158 fm159 fm160 fm161
+ fm162 fm163 fm164 fm165 fm166 fm167 fm168 fm169 fm170 fm171 fm172 fm173 fm174 fm175 fm176 fm177
+ fm178 fm179 fm180 fm181 fm182 fm183 fm184 fm185 fm186 fm187 fm188 fm189 fm190 fm191 fm192 fm193
+ fm194 fm195 fm196 fm197 fm198 fm199 fm200 fm201 fm202 fm203 fm204 fm205 fm206 fm207 fm208 fm209
+ fm210 fm211 fm212 fm213 fm214 fm215 fm216 fm217 fm218 fm219 fm220 fm221 fm222 fm223 fm224 fm225
+ fm226 fm227 fm228 fm229 fm230 fm231 fm232 fm233 fm234 fm235 fm236 fm237 fm238 fm239 fm240 fm241
+ fm242 fm243 fm244 fm245 fm246 fm247 fm248 fm249 fm250 fm251 fm252 fm253 fm254 fm255 therm_static
+ code={codem}

* PHASE GENERATOR CLOCK INPUTS AND ROUTES
XNld outd_b outd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPld outd_b outd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_outd outd 0 {route_sdl_pg}
XNle oute_b oute 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPle oute_b oute vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_oute oute 0 {route_sdl_pg}

* LOGIC INPUTS ON THE DETECTOR OUTPUTS
XNlr mpd_r_b mpd_r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPlr mpd_r_b mpd_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_mpd_r mpd_r 0 {route_logic}
XNlf mpd_f_b mpd_f 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPlf mpd_f_b mpd_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_mpd_f mpd_f 0 {route_logic}

.control
set noaskquit
* MID-SWING
* The pad levels of the terminated link at DC; vref goes to their middle, as in the lane.
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
dc Vdqs 0 $vddv $vddv
let mid = (v(dqs_pad_rx)[0] + v(dqs_pad_rx)[1]) / 2
alter @vref[dc] = $&mid
let vref_mv = mid * 1e3
echo "vref_mv = $&vref_mv"

* RUN
* outd's duty cycle still moves by about 1 ps a period after 12 ns at tt while the link and the
* receiver settle, so the run lasts 22 periods and outdrift.mpd reads it from 18 ns.
save v(vdd) v(outd) v(xsdl.outm) v(mpd_r) v(mpd_f)
tran 10p 24n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sdl_mpd.txt v(vdd) v(outd) v(xsdl.outm) v(mpd_r) v(mpd_f)
.endc
.end

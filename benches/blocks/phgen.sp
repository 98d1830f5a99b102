phgen phase generator: quadrature, delays, duty cycle, first edge after reset, supply tracking
.option num_threads=1
.include $ROOT/benches/lib/routes.spice

* SUPPLIES
* The second copy runs 5 % low to show how the clock and data delays move together.
Vdd vdd 0 {vdd}
Vddl vddl 0 {0.95*vdd}

* STIMULUS
* Strobe idle low until 3 ns, reset released at 2 ns. The strobe and data pass two kit inverters,
* copies of the delay line's last fine stage (1.5/5 um, its node's wire and parked units as 12 fF)
* and output stage (1.5/6 um) with its route, so the phase generator sees the edges that it
* gets in the lane: the split's rise-fall difference depends on them.
Vck ck_src 0 PULSE(0 {vdd} 3n 40p 40p 460p 1n)
Vce ce_src 0 PULSE(0 {vdd} 3.25n 40p 40p 460p 1n)
Vdq dq_src 0 PULSE(0 {vdd} 3.1n 40p 40p 1460p 3n)
Vrst rst_src 0 PWL(0 0 2n 0 2.05n {vdd})

* BENCH COPY
.subckt phgen_tb ck_src ce_src dq_src rst_src vdd
Rck ck_src ck_in 100
Rce ce_src ce_in 100
Rdq dq_src dq_in 100
Rrst rst_src rst_in 100
XNck1 ck_b ck_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPck1 ck_b ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_ck_b ck_b 0 12f
XNck2 ckd ck_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPck2 ckd ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNce1 ce_b ce_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPce1 ce_b ce_in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_ce_b ce_b 0 12f
XNce2 cke ce_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPce2 cke ce_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNdq1 dq_b dq_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPdq1 dq_b dq_in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_dq_b dq_b 0 12f
XNdq2 dqin dq_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPdq2 dqin dq_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNrst rst rst_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPrst rst rst_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ckd ckd 0 {route_sdl_pg}
Cw_cke cke 0 {route_sdl_pg}
Cw_dqin dqin 0 {route_sdl_pg}

Xphgen ckd cke rst dqin ckd0 ckd1 ckd2 ckd3 cke0 cke1 cke2 cke3 rclk dq dqb vdd 0 phgen

* SAMPLERS
Xs0 dq dqb ckd0 sq0 sqb0 vdd 0 sampler
Xs1 dq dqb ckd1 sq1 sqb1 vdd 0 sampler
Xs2 dq dqb ckd2 sq2 sqb2 vdd 0 sampler
Xs3 dq dqb ckd3 sq3 sqb3 vdd 0 sampler
Xs4 dq dqb cke0 sq4 sqb4 vdd 0 sampler
Xs5 dq dqb cke1 sq5 sqb5 vdd 0 sampler
Xs6 dq dqb cke2 sq6 sqb6 vdd 0 sampler
Xs7 dq dqb cke3 sq7 sqb7 vdd 0 sampler
Cw_ckd0 ckd0 0 {route_clock}
Cw_ckd1 ckd1 0 {route_clock}
Cw_ckd2 ckd2 0 {route_clock}
Cw_ckd3 ckd3 0 {route_clock}
Cw_cke0 cke0 0 {route_clock}
Cw_cke1 cke1 0 {route_clock}
Cw_cke2 cke2 0 {route_clock}
Cw_cke3 cke3 0 {route_clock}
Cw_sq0 sq0 0 {route_logic} $ one deserialiser input and its wire
Cw_sq1 sq1 0 {route_logic}
Cw_sq2 sq2 0 {route_logic}
Cw_sq3 sq3 0 {route_logic}
Cw_sq4 sq4 0 {route_logic}
Cw_sq5 sq5 0 {route_logic}
Cw_sq6 sq6 0 {route_logic}
Cw_sq7 sq7 0 {route_logic}

* DESERIALISER CLOCK INPUTS
Xd0 ckd0 vdd phgen_tb_deser
Xd1 ckd1 vdd phgen_tb_deser
Xd7 cke3 vdd phgen_tb_deser
Xd8 rclk vdd phgen_tb_deser
Cw_rclk rclk 0 {route_logic}

Cw_dq dq 0 {route_dq_smp} $ route to the eight samplers
Cw_dqb dqb 0 {route_dq_smp}
.ends

.subckt phgen_tb_deser in vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout out 0 5f
.ends

Xnom ck_src ce_src dq_src rst_src vdd phgen_tb
Xlow ck_src ce_src dq_src rst_src vddl phgen_tb

.tran 5p 23n

.control
run
let vh = v(vdd)[0]/2
let vl = v(vddl)[0]/2

* quadrature, steady state around 13 ns
let r11 = -1
let f11 = -1
let r12 = -1
let f12 = -1
let r13 = -1
meas tran r11 when v(xnom.ckd)=vh rise=11
meas tran f11 when v(xnom.ckd)=vh fall=11
meas tran r12 when v(xnom.ckd)=vh rise=12
meas tran f12 when v(xnom.ckd)=vh fall=12
meas tran r13 when v(xnom.ckd)=vh rise=13
let a0 = -1
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
meas tran a0 when v(xnom.ckd0)=vh rise=6
meas tran a1 when v(xnom.ckd1)=vh rise=6
meas tran a2 when v(xnom.ckd2)=vh rise=6
meas tran a3 when v(xnom.ckd3)=vh rise=6
meas tran a4 when v(xnom.ckd0)=vh rise=7
let g11 = -1
let h11 = -1
let g12 = -1
let h12 = -1
let g13 = -1
meas tran g11 when v(xnom.cke)=vh rise=11
meas tran h11 when v(xnom.cke)=vh fall=11
meas tran g12 when v(xnom.cke)=vh rise=12
meas tran h12 when v(xnom.cke)=vh fall=12
meas tran g13 when v(xnom.cke)=vh rise=13
let b0 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let b4 = -1
meas tran b0 when v(xnom.cke0)=vh rise=6
meas tran b1 when v(xnom.cke1)=vh rise=6
meas tran b2 when v(xnom.cke2)=vh rise=6
meas tran b3 when v(xnom.cke3)=vh rise=6
meas tran b4 when v(xnom.cke0)=vh rise=7
let ok_meas = (r11 gt 0) * (f11 gt 0) * (r12 gt 0) * (f12 gt 0) * (r13 gt 0) * (a0 gt 0) * (a1 gt 0) * (a2 gt 0) * (a3 gt 0) * (a4 gt 0)
let ok_meas = ok_meas * (g11 gt 0) * (h11 gt 0) * (g12 gt 0) * (h12 gt 0) * (g13 gt 0) * (b0 gt 0) * (b1 gt 0) * (b2 gt 0) * (b3 gt 0) * (b4 gt 0)

* quad_abs_ps is the spacing of the output rises against 500 ps and includes the duty error
* of the stimulus, quad_err_ps is the spread of the four phase delays, the block's own share
let sd = abs(vector(8))
let sd[0] = abs(a1-a0-500p)
let sd[1] = abs(a2-a1-500p)
let sd[2] = abs(a3-a2-500p)
let sd[3] = abs(a4-a3-500p)
let sd[4] = abs(b1-b0-500p)
let sd[5] = abs(b2-b1-500p)
let sd[6] = abs(b3-b2-500p)
let sd[7] = abs(b4-b3-500p)
let quad_abs_ps = 1e12*maximum(sd)
let de = vector(4)
let de[0] = b0-g11
let de[1] = b1-h11
let de[2] = b2-g12
let de[3] = b3-h12
let dq4 = vector(4)
let dq4[0] = a0-r11
let dq4[1] = a1-f11
let dq4[2] = a2-r12
let dq4[3] = a3-f12
let quad_err_ps = 1e12*maximum(maximum(dq4)-minimum(dq4), maximum(de)-minimum(de))
let tckd_ps = 1e12*(a0-r11)
let tcke_ps = 1e12*(b0-g11)
let ckd_cke_ps = 1e12*(b0-a0)

* duty cycle of ckd0 and rclk
let c0f = -1
meas tran c0f when v(xnom.ckd0)=vh fall=6
let duty_pct = 100*(c0f-a0)/(a4-a0)
let rr = -1
let rf = -1
let rr2 = -1
meas tran rr when v(xnom.rclk)=vh rise=4
meas tran rf when v(xnom.rclk)=vh fall=4
meas tran rr2 when v(xnom.rclk)=vh rise=5
let rclk_duty_pct = 100*(rf-rr)/(rr2-rr)
let rclk_period_ns = 1e9*(rr2-rr)
let rclk_skew_ps = 1e12*(rr-a4)

* data path
let q1 = -1
let q2 = -1
let p1 = -1
let p2 = -1
let n1 = -1
let n2 = -1
meas tran q1 when v(xnom.dqin)=vh rise=4
meas tran q2 when v(xnom.dqin)=vh fall=4
meas tran p1 when v(xnom.dq)=vh rise=4
meas tran p2 when v(xnom.dq)=vh fall=4
meas tran n1 when v(xnom.dqb)=vh fall=1 td=12n
meas tran n2 when v(xnom.dqb)=vh rise=1 td=13.2n
let x1 = -1
let x2 = -1
meas tran x1 when v(xnom.dq)=v(xnom.dqb) cross=1 td=12.1n
meas tran x2 when v(xnom.dq)=v(xnom.dqb) cross=1 td=13.6n
let tdq_ps = 1e12*(x1-q1+x2-q2)/2
let tdq_rise_ps = 1e12*(p1-q1)
let tdq_fall_ps = 1e12*(p2-q2)
let dq_dqb_skew_ps = 1e12*max(abs(n1-p1), abs(n2-p2))
let clk_data_ps = tckd_ps-tdq_ps
* rise-fall differences: rising minus falling port-to-crossing delay of the data path and of the
* differential clock at each divider input
let tdq_rf_ps = 1e12*((x1-q1)-(x2-q2))
let u1 = -1
let u2 = -1
let w1 = -1
let w2 = -1
meas tran u1 when v(xnom.xphgen.ck_d)=v(xnom.xphgen.ckb_d) rise=1 td=13n
meas tran u2 when v(xnom.xphgen.ck_d)=v(xnom.xphgen.ckb_d) fall=1 td=13.5n
meas tran w1 when v(xnom.xphgen.ck_e)=v(xnom.xphgen.ckb_e) rise=1 td=13.25n
meas tran w2 when v(xnom.xphgen.ck_e)=v(xnom.xphgen.ckb_e) fall=1 td=13.75n
let div_d_rf_ps = 1e12*((u1-r11)-(u2-f11))
let div_e_rf_ps = 1e12*((w1-g11)-(w2-h11))
let ok_meas = ok_meas * (u1 gt r11) * (u2 gt f11) * (w1 gt g11) * (w2 gt h11)
let ok_meas = ok_meas * (u1 lt f11) * (u2 lt r12) * (w1 lt h11) * (w2 lt g12)

* first edge after reset
let e0 = -1
let e1 = -1
let e2 = -1
let e3 = -1
let k1 = -1
let k2 = -1
let k3 = -1
let k4 = -1
let er = -1
let ee = -1
meas tran k1 when v(xnom.ckd)=vh rise=1
meas tran k2 when v(xnom.ckd)=vh fall=1
meas tran k3 when v(xnom.ckd)=vh rise=2
meas tran k4 when v(xnom.ckd)=vh fall=2
meas tran e0 when v(xnom.ckd0)=vh rise=1
meas tran e1 when v(xnom.ckd1)=vh rise=1
meas tran e2 when v(xnom.ckd2)=vh rise=1
meas tran e3 when v(xnom.ckd3)=vh rise=1
meas tran er when v(xnom.rclk)=vh rise=1
meas tran ee when v(xnom.cke0)=vh rise=1
* every first rise must come from its own first strobe edge with the steady-state delay
let tol = 25p
let tss = a0-r11
let first_edge_ok = (abs(e0-k1-tss) lt tol) * (abs(e1-k2-tss) lt tol) * (abs(e2-k3-tss) lt tol)
let first_edge_ok = first_edge_ok * (abs(e3-k4-tss) lt tol) * (abs(er-e0) lt tol) * (abs(ee-e0-250p) lt tol)
meas tran hi0 max v(xnom.ckd0) from=0.5n to=2.9n
meas tran hi2 max v(xnom.ckd2) from=0.5n to=2.9n
meas tran hi3 max v(xnom.ckd3) from=0.5n to=2.9n
meas tran hir max v(xnom.rclk) from=0.5n to=2.9n
meas tran hie max v(xnom.cke2) from=0.5n to=2.9n
let quiet_until_first_edge = (hi0 lt 0.2) * (hi2 lt 0.2) * (hi3 lt 0.2) * (hir lt 0.2) * (hie lt 0.2)

* supply tracking, second copy at 0.95 vdd
let lr11 = -1
let la0 = -1
let lq1 = -1
let lq2 = -1
let lp1 = -1
let lp2 = -1
meas tran lr11 when v(xlow.ckd)=vl rise=11
meas tran la0 when v(xlow.ckd0)=vl rise=6
meas tran lq1 when v(xlow.dqin)=vl rise=4
meas tran lq2 when v(xlow.dqin)=vl fall=4
meas tran lp1 when v(xlow.dq)=vl rise=4
meas tran lp2 when v(xlow.dq)=vl fall=4
let tckd_low_ps = 1e12*(la0-lr11)
let lx1 = -1
let lx2 = -1
meas tran lx1 when v(xlow.dq)=v(xlow.dqb) cross=1 td=12.1n
meas tran lx2 when v(xlow.dq)=v(xlow.dqb) cross=1 td=13.6n
let tdq_low_ps = 1e12*(lx1-lq1+lx2-lq2)/2
let dtckd_ps = tckd_low_ps-tckd_ps
let dtdq_ps = tdq_low_ps-tdq_ps
let track_err_ps = dtckd_ps-dtdq_ps
let ok_meas = ok_meas * (c0f gt 0) * (rr gt 0) * (rf gt 0) * (rr2 gt 0) * (q1 gt 0) * (q2 gt 0) * (p1 gt 0) * (p2 gt 0) * (n1 gt 0) * (n2 gt 0)
let ok_meas = ok_meas * (x1 gt 0) * (x2 gt 0) * (lx1 gt 0) * (lx2 gt 0) * (la0 gt 0) * (lr11 gt 0) * (lq1 gt 0) * (lq2 gt 0) * (lp1 gt 0) * (lp2 gt 0)

* power of phgen and the eight samplers with their clocks, four frames
meas tran iavg avg i(vdd) from=13n to=21n
let power_mw = -1e3*iavg*v(vdd)[0]

echo "meas_ok = $&ok_meas"
echo "quad_err_ps = $&quad_err_ps"
echo "quad_abs_ps = $&quad_abs_ps"
echo "tckd_ps = $&tckd_ps"
echo "tcke_ps = $&tcke_ps"
echo "ckd0_to_cke0_ps = $&ckd_cke_ps"
echo "tdq_ps = $&tdq_ps"
echo "tdq_rise_ps = $&tdq_rise_ps"
echo "tdq_fall_ps = $&tdq_fall_ps"
echo "dq_dqb_skew_ps = $&dq_dqb_skew_ps"
echo "clock_minus_data_ps = $&clk_data_ps"
echo "tdq_rf_ps = $&tdq_rf_ps"
echo "div_d_rf_ps = $&div_d_rf_ps"
echo "div_e_rf_ps = $&div_e_rf_ps"
echo "duty_pct = $&duty_pct"
echo "rclk_duty_pct = $&rclk_duty_pct"
echo "rclk_period_ns = $&rclk_period_ns"
echo "rclk_skew_ps = $&rclk_skew_ps"
echo "first_edge_ok = $&first_edge_ok"
echo "quiet_until_first_edge = $&quiet_until_first_edge"
echo "tckd_low_ps = $&tckd_low_ps"
echo "tdq_low_ps = $&tdq_low_ps"
echo "dtckd_ps = $&dtckd_ps"
echo "dtdq_ps = $&dtdq_ps"
echo "track_err_ps = $&track_err_ps"
echo "power_mw = $&power_mw"
.endc
.end

deser deserialiser: pattern read-back and step margins, clocks from phgen
.option num_threads=1

* SUPPLIES
* The deserialiser has its own source so that its power is read on its own.
Vdd vdd 0 {vdd}
Vdes vdes 0 {vdd}

* CLOCK STIMULUS
* Strobe idle low until 3 ns, reset released at 2 ns. The strobe passes two kit inverters.
Vck ck_src 0 PULSE(0 {vdd} 3.0n 40p 40p 460p 1n)
Vce ce_src 0 PULSE(0 {vdd} 3.25n 40p 40p 460p 1n)
Vrst rst_src 0 PWL(0 0 2n 0 2.05n {vdd})
Rck ck_src ck_in 100
Rce ce_src ce_in 100
Rrst rst_src rst_in 100
XNck1 ck_b ck_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPck1 ck_b ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNck2 ckd ck_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPck2 ckd ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNce1 ce_b ce_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPce1 ce_b ce_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNce2 cke ce_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPce2 cke ce_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNrst rst rst_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPrst rst rst_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ckd ckd 0 10f
Cw_cke cke 0 10f

* PHASE GENERATOR
Xphgen ckd cke rst 0 ckd0 ckd1 ckd2 ckd3 cke0 cke1 cke2 cke3 rclk dq dqb vdd 0 phgen

* SAMPLERS
* Each sampler sees a full-swing pattern bit held from 0.65 ns before its own clock edge to
* 1.35 ns after it.
Vp0 p0 0 PWL(0.000n 0 4.325n 0 4.375n 1.8 6.325n 1.8 6.375n 0 8.325n 0 8.375n 1.8 10.325n 1.8 10.375n 1.8 12.325n 1.8 12.375n 1.8 14.325n 1.8 14.375n 1.8 16.325n 1.8 16.375n 0 18.325n 0 18.375n 0 20.325n 0 20.375n 1.8)
Vn0 n0 0 PWL(0.000n 1.8 4.325n 1.8 4.375n 0 6.325n 0 6.375n 1.8 8.325n 1.8 8.375n 0 10.325n 0 10.375n 0 12.325n 0 12.375n 0 14.325n 0 14.375n 0 16.325n 0 16.375n 1.8 18.325n 1.8 18.375n 1.8 20.325n 1.8 20.375n 0)
Rp0 p0 inp0 200
Rn0 n0 inn0 200
Xs0 inp0 inn0 ckd0 s0 sb0 vdd 0 sampler
Cw_s0 s0 0 10f
Cw_ckd0 ckd0 0 10f
Vp1 p1 0 PWL(0.000n 1.8 4.825n 1.8 4.875n 0 6.825n 0 6.875n 1.8 8.825n 1.8 8.875n 0 10.825n 0 10.875n 1.8 12.825n 1.8 12.875n 1.8 14.825n 1.8 14.875n 0 16.825n 0 16.875n 1.8 18.825n 1.8 18.875n 0 20.825n 0 20.875n 1.8)
Vn1 n1 0 PWL(0.000n 0 4.825n 0 4.875n 1.8 6.825n 1.8 6.875n 0 8.825n 0 8.875n 1.8 10.825n 1.8 10.875n 0 12.825n 0 12.875n 0 14.825n 0 14.875n 1.8 16.825n 1.8 16.875n 0 18.825n 0 18.875n 1.8 20.825n 1.8 20.875n 0)
Rp1 p1 inp1 200
Rn1 n1 inn1 200
Xs1 inp1 inn1 ckd1 s1 sb1 vdd 0 sampler
Cw_s1 s1 0 10f
Cw_ckd1 ckd1 0 10f
Vp2 p2 0 PWL(0.000n 0 5.325n 0 5.375n 1.8 7.325n 1.8 7.375n 0 9.325n 0 9.375n 1.8 11.325n 1.8 11.375n 0 13.325n 0 13.375n 0 15.325n 0 15.375n 0 17.325n 0 17.375n 1.8 19.325n 1.8 19.375n 1.8 21.325n 1.8 21.375n 1.8)
Vn2 n2 0 PWL(0.000n 1.8 5.325n 1.8 5.375n 0 7.325n 0 7.375n 1.8 9.325n 1.8 9.375n 0 11.325n 0 11.375n 1.8 13.325n 1.8 13.375n 1.8 15.325n 1.8 15.375n 1.8 17.325n 1.8 17.375n 0 19.325n 0 19.375n 0 21.325n 0 21.375n 0)
Rp2 p2 inp2 200
Rn2 n2 inn2 200
Xs2 inp2 inn2 ckd2 s2 sb2 vdd 0 sampler
Cw_s2 s2 0 10f
Cw_ckd2 ckd2 0 10f
Vp3 p3 0 PWL(0.000n 0 5.825n 0 5.875n 1.8 7.825n 1.8 7.875n 0 9.825n 0 9.875n 1.8 11.825n 1.8 11.875n 1.8 13.825n 1.8 13.875n 0 15.825n 0 15.875n 1.8 17.825n 1.8 17.875n 1.8 19.825n 1.8 19.875n 0 21.825n 0 21.875n 1.8)
Vn3 n3 0 PWL(0.000n 1.8 5.825n 1.8 5.875n 0 7.825n 0 7.875n 1.8 9.825n 1.8 9.875n 0 11.825n 0 11.875n 0 13.825n 0 13.875n 1.8 15.825n 1.8 15.875n 0 17.825n 0 17.875n 0 19.825n 0 19.875n 1.8 21.825n 1.8 21.875n 0)
Rp3 p3 inp3 200
Rn3 n3 inn3 200
Xs3 inp3 inn3 ckd3 s3 sb3 vdd 0 sampler
Cw_s3 s3 0 10f
Cw_ckd3 ckd3 0 10f
Vp4 p4 0 PWL(0.000n 1.8 4.575n 1.8 4.625n 0 6.575n 0 6.625n 1.8 8.575n 1.8 8.625n 0 10.575n 0 10.625n 1.8 12.575n 1.8 12.625n 0 14.575n 0 14.625n 0 16.575n 0 16.625n 0 18.575n 0 18.625n 1.8 20.575n 1.8 20.625n 1.8)
Vn4 n4 0 PWL(0.000n 0 4.575n 0 4.625n 1.8 6.575n 1.8 6.625n 0 8.575n 0 8.625n 1.8 10.575n 1.8 10.625n 0 12.575n 0 12.625n 1.8 14.575n 1.8 14.625n 1.8 16.575n 1.8 16.625n 1.8 18.575n 1.8 18.625n 0 20.575n 0 20.625n 0)
Rp4 p4 inp4 200
Rn4 n4 inn4 200
Xs4 inp4 inn4 cke0 s4 sb4 vdd 0 sampler
Cw_s4 s4 0 10f
Cw_cke0 cke0 0 10f
Vp5 p5 0 PWL(0.000n 1.8 5.075n 1.8 5.125n 0 7.075n 0 7.125n 1.8 9.075n 1.8 9.125n 0 11.075n 0 11.125n 1.8 13.075n 1.8 13.125n 1.8 15.075n 1.8 15.125n 1.8 17.075n 1.8 17.125n 0 19.075n 0 19.125n 0 21.075n 0 21.125n 1.8)
Vn5 n5 0 PWL(0.000n 0 5.075n 0 5.125n 1.8 7.075n 1.8 7.125n 0 9.075n 0 9.125n 1.8 11.075n 1.8 11.125n 0 13.075n 0 13.125n 0 15.075n 0 15.125n 0 17.075n 0 17.125n 1.8 19.075n 1.8 19.125n 1.8 21.075n 1.8 21.125n 0)
Rp5 p5 inp5 200
Rn5 n5 inn5 200
Xs5 inp5 inn5 cke1 s5 sb5 vdd 0 sampler
Cw_s5 s5 0 10f
Cw_cke1 cke1 0 10f
Vp6 p6 0 PWL(0.000n 0 5.575n 0 5.625n 1.8 7.575n 1.8 7.625n 0 9.575n 0 9.625n 1.8 11.575n 1.8 11.625n 1.8 13.575n 1.8 13.625n 1.8 15.575n 1.8 15.625n 1.8 17.575n 1.8 17.625n 1.8 19.575n 1.8 19.625n 1.8 21.575n 1.8 21.625n 1.8)
Vn6 n6 0 PWL(0.000n 1.8 5.575n 1.8 5.625n 0 7.575n 0 7.625n 1.8 9.575n 1.8 9.625n 0 11.575n 0 11.625n 0 13.575n 0 13.625n 0 15.575n 0 15.625n 0 17.575n 0 17.625n 0 19.575n 0 19.625n 0 21.575n 0 21.625n 0)
Rp6 p6 inp6 200
Rn6 n6 inn6 200
Xs6 inp6 inn6 cke2 s6 sb6 vdd 0 sampler
Cw_s6 s6 0 10f
Cw_cke2 cke2 0 10f
Vp7 p7 0 PWL(0.000n 1.8 6.075n 1.8 6.125n 0 8.075n 0 8.125n 1.8 10.075n 1.8 10.125n 0 12.075n 0 12.125n 0 14.075n 0 14.125n 0 16.075n 0 16.125n 1.8 18.075n 1.8 18.125n 1.8 20.075n 1.8 20.125n 0 22.075n 0 22.125n 0)
Vn7 n7 0 PWL(0.000n 0 6.075n 0 6.125n 1.8 8.075n 1.8 8.125n 0 10.075n 0 10.125n 1.8 12.075n 1.8 12.125n 1.8 14.075n 1.8 14.125n 1.8 16.075n 1.8 16.125n 0 18.075n 0 18.125n 0 20.075n 0 20.125n 1.8 22.075n 1.8 22.125n 1.8)
Rp7 p7 inp7 200
Rn7 n7 inn7 200
Xs7 inp7 inn7 cke3 s7 sb7 vdd 0 sampler
Cw_s7 s7 0 10f
Cw_cke3 cke3 0 10f
Cw_rclk rclk 0 10f
Cdq dq 0 60f $ eight sampler inputs and their route
Cdqb dqb 0 60f

* DESERIALISER UNDER TEST
Xdes s0 s1 s2 s3 s4 s5 s6 s7 ckd0 ckd1 cke3 rclk rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7 vdes 0 deser

* LOGIC FLOP LOADS
Crd0 rd0 0 13f
Crd1 rd1 0 13f
Crd2 rd2 0 13f
Crd3 rd3 0 13f
Crd4 rd4 0 13f
Crd5 rd5 0 13f
Crd6 rd6 0 13f
Crd7 rd7 0 13f
Cre0 re0 0 13f
Cre1 re1 0 13f
Cre2 re2 0 13f
Cre3 re3 0 13f
Cre4 re4 0 13f
Cre5 re5 0 13f
Cre6 re6 0 13f
Cre7 re7 0 13f

.tran 5p 26.0n

.control
run
let vh = v(vdd)[0]/2

* READ-BACK
* After rclk rise m (m = 1 on the first strobe edge) rd0..3 carry frame 2m-5 and rd4..7 frame 2m-4.
let bits_ok = 1
let nbits = 0
let tr3 = -1
meas tran tr3 when v(rclk)=vh rise=3
let ok_meas3 = tr3 gt 0
let bits_ok = bits_ok * ok_meas3
let tk3 = tr3 + 1.5n
let v_rd0_3 = -1
meas tran v_rd0_3 find v(rd0) at=$&tk3
let bits_ok = bits_ok * (v_rd0_3 ge 0) * (1 - abs((v_rd0_3 gt vh) - 1))
let nbits = nbits + 1
let v_re0_3 = -1
meas tran v_re0_3 find v(re0) at=$&tk3
let bits_ok = bits_ok * (v_re0_3 ge 0) * (1 - abs((v_re0_3 gt vh) - 0))
let nbits = nbits + 1
let v_rd1_3 = -1
meas tran v_rd1_3 find v(rd1) at=$&tk3
let bits_ok = bits_ok * (v_rd1_3 ge 0) * (1 - abs((v_rd1_3 gt vh) - 0))
let nbits = nbits + 1
let v_re1_3 = -1
meas tran v_re1_3 find v(re1) at=$&tk3
let bits_ok = bits_ok * (v_re1_3 ge 0) * (1 - abs((v_re1_3 gt vh) - 0))
let nbits = nbits + 1
let v_rd2_3 = -1
meas tran v_rd2_3 find v(rd2) at=$&tk3
let bits_ok = bits_ok * (v_rd2_3 ge 0) * (1 - abs((v_rd2_3 gt vh) - 1))
let nbits = nbits + 1
let v_re2_3 = -1
meas tran v_re2_3 find v(re2) at=$&tk3
let bits_ok = bits_ok * (v_re2_3 ge 0) * (1 - abs((v_re2_3 gt vh) - 1))
let nbits = nbits + 1
let v_rd3_3 = -1
meas tran v_rd3_3 find v(rd3) at=$&tk3
let bits_ok = bits_ok * (v_rd3_3 ge 0) * (1 - abs((v_rd3_3 gt vh) - 1))
let nbits = nbits + 1
let v_re3_3 = -1
meas tran v_re3_3 find v(re3) at=$&tk3
let bits_ok = bits_ok * (v_re3_3 ge 0) * (1 - abs((v_re3_3 gt vh) - 0))
let nbits = nbits + 1
let v_rd4_3 = -1
meas tran v_rd4_3 find v(rd4) at=$&tk3
let bits_ok = bits_ok * (v_rd4_3 ge 0) * (1 - abs((v_rd4_3 gt vh) - 0))
let nbits = nbits + 1
let v_re4_3 = -1
meas tran v_re4_3 find v(re4) at=$&tk3
let bits_ok = bits_ok * (v_re4_3 ge 0) * (1 - abs((v_re4_3 gt vh) - 1))
let nbits = nbits + 1
let v_rd5_3 = -1
meas tran v_rd5_3 find v(rd5) at=$&tk3
let bits_ok = bits_ok * (v_rd5_3 ge 0) * (1 - abs((v_rd5_3 gt vh) - 1))
let nbits = nbits + 1
let v_re5_3 = -1
meas tran v_re5_3 find v(re5) at=$&tk3
let bits_ok = bits_ok * (v_re5_3 ge 0) * (1 - abs((v_re5_3 gt vh) - 1))
let nbits = nbits + 1
let v_rd6_3 = -1
meas tran v_rd6_3 find v(rd6) at=$&tk3
let bits_ok = bits_ok * (v_rd6_3 ge 0) * (1 - abs((v_rd6_3 gt vh) - 0))
let nbits = nbits + 1
let v_re6_3 = -1
meas tran v_re6_3 find v(re6) at=$&tk3
let bits_ok = bits_ok * (v_re6_3 ge 0) * (1 - abs((v_re6_3 gt vh) - 0))
let nbits = nbits + 1
let v_rd7_3 = -1
meas tran v_rd7_3 find v(rd7) at=$&tk3
let bits_ok = bits_ok * (v_rd7_3 ge 0) * (1 - abs((v_rd7_3 gt vh) - 0))
let nbits = nbits + 1
let v_re7_3 = -1
meas tran v_re7_3 find v(re7) at=$&tk3
let bits_ok = bits_ok * (v_re7_3 ge 0) * (1 - abs((v_re7_3 gt vh) - 1))
let nbits = nbits + 1
let tr4 = -1
meas tran tr4 when v(rclk)=vh rise=4
let ok_meas4 = tr4 gt 0
let bits_ok = bits_ok * ok_meas4
let tk4 = tr4 + 1.5n
let v_rd0_4 = -1
meas tran v_rd0_4 find v(rd0) at=$&tk4
let bits_ok = bits_ok * (v_rd0_4 ge 0) * (1 - abs((v_rd0_4 gt vh) - 1))
let nbits = nbits + 1
let v_re0_4 = -1
meas tran v_re0_4 find v(re0) at=$&tk4
let bits_ok = bits_ok * (v_re0_4 ge 0) * (1 - abs((v_re0_4 gt vh) - 0))
let nbits = nbits + 1
let v_rd1_4 = -1
meas tran v_rd1_4 find v(rd1) at=$&tk4
let bits_ok = bits_ok * (v_rd1_4 ge 0) * (1 - abs((v_rd1_4 gt vh) - 0))
let nbits = nbits + 1
let v_re1_4 = -1
meas tran v_re1_4 find v(re1) at=$&tk4
let bits_ok = bits_ok * (v_re1_4 ge 0) * (1 - abs((v_re1_4 gt vh) - 0))
let nbits = nbits + 1
let v_rd2_4 = -1
meas tran v_rd2_4 find v(rd2) at=$&tk4
let bits_ok = bits_ok * (v_rd2_4 ge 0) * (1 - abs((v_rd2_4 gt vh) - 1))
let nbits = nbits + 1
let v_re2_4 = -1
meas tran v_re2_4 find v(re2) at=$&tk4
let bits_ok = bits_ok * (v_re2_4 ge 0) * (1 - abs((v_re2_4 gt vh) - 1))
let nbits = nbits + 1
let v_rd3_4 = -1
meas tran v_rd3_4 find v(rd3) at=$&tk4
let bits_ok = bits_ok * (v_rd3_4 ge 0) * (1 - abs((v_rd3_4 gt vh) - 1))
let nbits = nbits + 1
let v_re3_4 = -1
meas tran v_re3_4 find v(re3) at=$&tk4
let bits_ok = bits_ok * (v_re3_4 ge 0) * (1 - abs((v_re3_4 gt vh) - 0))
let nbits = nbits + 1
let v_rd4_4 = -1
meas tran v_rd4_4 find v(rd4) at=$&tk4
let bits_ok = bits_ok * (v_rd4_4 ge 0) * (1 - abs((v_rd4_4 gt vh) - 1))
let nbits = nbits + 1
let v_re4_4 = -1
meas tran v_re4_4 find v(re4) at=$&tk4
let bits_ok = bits_ok * (v_re4_4 ge 0) * (1 - abs((v_re4_4 gt vh) - 1))
let nbits = nbits + 1
let v_rd5_4 = -1
meas tran v_rd5_4 find v(rd5) at=$&tk4
let bits_ok = bits_ok * (v_rd5_4 ge 0) * (1 - abs((v_rd5_4 gt vh) - 1))
let nbits = nbits + 1
let v_re5_4 = -1
meas tran v_re5_4 find v(re5) at=$&tk4
let bits_ok = bits_ok * (v_re5_4 ge 0) * (1 - abs((v_re5_4 gt vh) - 1))
let nbits = nbits + 1
let v_rd6_4 = -1
meas tran v_rd6_4 find v(rd6) at=$&tk4
let bits_ok = bits_ok * (v_rd6_4 ge 0) * (1 - abs((v_rd6_4 gt vh) - 0))
let nbits = nbits + 1
let v_re6_4 = -1
meas tran v_re6_4 find v(re6) at=$&tk4
let bits_ok = bits_ok * (v_re6_4 ge 0) * (1 - abs((v_re6_4 gt vh) - 1))
let nbits = nbits + 1
let v_rd7_4 = -1
meas tran v_rd7_4 find v(rd7) at=$&tk4
let bits_ok = bits_ok * (v_rd7_4 ge 0) * (1 - abs((v_rd7_4 gt vh) - 1))
let nbits = nbits + 1
let v_re7_4 = -1
meas tran v_re7_4 find v(re7) at=$&tk4
let bits_ok = bits_ok * (v_re7_4 ge 0) * (1 - abs((v_re7_4 gt vh) - 0))
let nbits = nbits + 1
let tr5 = -1
meas tran tr5 when v(rclk)=vh rise=5
let ok_meas5 = tr5 gt 0
let bits_ok = bits_ok * ok_meas5
let tk5 = tr5 + 1.5n
let v_rd0_5 = -1
meas tran v_rd0_5 find v(rd0) at=$&tk5
let bits_ok = bits_ok * (v_rd0_5 ge 0) * (1 - abs((v_rd0_5 gt vh) - 1))
let nbits = nbits + 1
let v_re0_5 = -1
meas tran v_re0_5 find v(re0) at=$&tk5
let bits_ok = bits_ok * (v_re0_5 ge 0) * (1 - abs((v_re0_5 gt vh) - 0))
let nbits = nbits + 1
let v_rd1_5 = -1
meas tran v_rd1_5 find v(rd1) at=$&tk5
let bits_ok = bits_ok * (v_rd1_5 ge 0) * (1 - abs((v_rd1_5 gt vh) - 1))
let nbits = nbits + 1
let v_re1_5 = -1
meas tran v_re1_5 find v(re1) at=$&tk5
let bits_ok = bits_ok * (v_re1_5 ge 0) * (1 - abs((v_re1_5 gt vh) - 1))
let nbits = nbits + 1
let v_rd2_5 = -1
meas tran v_rd2_5 find v(rd2) at=$&tk5
let bits_ok = bits_ok * (v_rd2_5 ge 0) * (1 - abs((v_rd2_5 gt vh) - 0))
let nbits = nbits + 1
let v_re2_5 = -1
meas tran v_re2_5 find v(re2) at=$&tk5
let bits_ok = bits_ok * (v_re2_5 ge 0) * (1 - abs((v_re2_5 gt vh) - 1))
let nbits = nbits + 1
let v_rd3_5 = -1
meas tran v_rd3_5 find v(rd3) at=$&tk5
let bits_ok = bits_ok * (v_rd3_5 ge 0) * (1 - abs((v_rd3_5 gt vh) - 0))
let nbits = nbits + 1
let v_re3_5 = -1
meas tran v_re3_5 find v(re3) at=$&tk5
let bits_ok = bits_ok * (v_re3_5 ge 0) * (1 - abs((v_re3_5 gt vh) - 0))
let nbits = nbits + 1
let v_rd4_5 = -1
meas tran v_rd4_5 find v(rd4) at=$&tk5
let bits_ok = bits_ok * (v_rd4_5 ge 0) * (1 - abs((v_rd4_5 gt vh) - 1))
let nbits = nbits + 1
let v_re4_5 = -1
meas tran v_re4_5 find v(re4) at=$&tk5
let bits_ok = bits_ok * (v_re4_5 ge 0) * (1 - abs((v_re4_5 gt vh) - 0))
let nbits = nbits + 1
let v_rd5_5 = -1
meas tran v_rd5_5 find v(rd5) at=$&tk5
let bits_ok = bits_ok * (v_rd5_5 ge 0) * (1 - abs((v_rd5_5 gt vh) - 0))
let nbits = nbits + 1
let v_re5_5 = -1
meas tran v_re5_5 find v(re5) at=$&tk5
let bits_ok = bits_ok * (v_re5_5 ge 0) * (1 - abs((v_re5_5 gt vh) - 1))
let nbits = nbits + 1
let v_rd6_5 = -1
meas tran v_rd6_5 find v(rd6) at=$&tk5
let bits_ok = bits_ok * (v_rd6_5 ge 0) * (1 - abs((v_rd6_5 gt vh) - 0))
let nbits = nbits + 1
let v_re6_5 = -1
meas tran v_re6_5 find v(re6) at=$&tk5
let bits_ok = bits_ok * (v_re6_5 ge 0) * (1 - abs((v_re6_5 gt vh) - 1))
let nbits = nbits + 1
let v_rd7_5 = -1
meas tran v_rd7_5 find v(rd7) at=$&tk5
let bits_ok = bits_ok * (v_rd7_5 ge 0) * (1 - abs((v_rd7_5 gt vh) - 1))
let nbits = nbits + 1
let v_re7_5 = -1
meas tran v_re7_5 find v(re7) at=$&tk5
let bits_ok = bits_ok * (v_re7_5 ge 0) * (1 - abs((v_re7_5 gt vh) - 1))
let nbits = nbits + 1
let tr6 = -1
meas tran tr6 when v(rclk)=vh rise=6
let ok_meas6 = tr6 gt 0
let bits_ok = bits_ok * ok_meas6
let tk6 = tr6 + 1.5n
let v_rd0_6 = -1
meas tran v_rd0_6 find v(rd0) at=$&tk6
let bits_ok = bits_ok * (v_rd0_6 ge 0) * (1 - abs((v_rd0_6 gt vh) - 0))
let nbits = nbits + 1
let v_re0_6 = -1
meas tran v_re0_6 find v(re0) at=$&tk6
let bits_ok = bits_ok * (v_re0_6 ge 0) * (1 - abs((v_re0_6 gt vh) - 0))
let nbits = nbits + 1
let v_rd1_6 = -1
meas tran v_rd1_6 find v(rd1) at=$&tk6
let bits_ok = bits_ok * (v_rd1_6 ge 0) * (1 - abs((v_rd1_6 gt vh) - 1))
let nbits = nbits + 1
let v_re1_6 = -1
meas tran v_re1_6 find v(re1) at=$&tk6
let bits_ok = bits_ok * (v_re1_6 ge 0) * (1 - abs((v_re1_6 gt vh) - 0))
let nbits = nbits + 1
let v_rd2_6 = -1
meas tran v_rd2_6 find v(rd2) at=$&tk6
let bits_ok = bits_ok * (v_rd2_6 ge 0) * (1 - abs((v_rd2_6 gt vh) - 1))
let nbits = nbits + 1
let v_re2_6 = -1
meas tran v_re2_6 find v(re2) at=$&tk6
let bits_ok = bits_ok * (v_re2_6 ge 0) * (1 - abs((v_re2_6 gt vh) - 1))
let nbits = nbits + 1
let v_rd3_6 = -1
meas tran v_rd3_6 find v(rd3) at=$&tk6
let bits_ok = bits_ok * (v_rd3_6 ge 0) * (1 - abs((v_rd3_6 gt vh) - 1))
let nbits = nbits + 1
let v_re3_6 = -1
meas tran v_re3_6 find v(re3) at=$&tk6
let bits_ok = bits_ok * (v_re3_6 ge 0) * (1 - abs((v_re3_6 gt vh) - 1))
let nbits = nbits + 1
let v_rd4_6 = -1
meas tran v_rd4_6 find v(rd4) at=$&tk6
let bits_ok = bits_ok * (v_rd4_6 ge 0) * (1 - abs((v_rd4_6 gt vh) - 0))
let nbits = nbits + 1
let v_re4_6 = -1
meas tran v_re4_6 find v(re4) at=$&tk6
let bits_ok = bits_ok * (v_re4_6 ge 0) * (1 - abs((v_re4_6 gt vh) - 1))
let nbits = nbits + 1
let v_rd5_6 = -1
meas tran v_rd5_6 find v(rd5) at=$&tk6
let bits_ok = bits_ok * (v_rd5_6 ge 0) * (1 - abs((v_rd5_6 gt vh) - 0))
let nbits = nbits + 1
let v_re5_6 = -1
meas tran v_re5_6 find v(re5) at=$&tk6
let bits_ok = bits_ok * (v_re5_6 ge 0) * (1 - abs((v_re5_6 gt vh) - 0))
let nbits = nbits + 1
let v_rd6_6 = -1
meas tran v_rd6_6 find v(rd6) at=$&tk6
let bits_ok = bits_ok * (v_rd6_6 ge 0) * (1 - abs((v_rd6_6 gt vh) - 1))
let nbits = nbits + 1
let v_re6_6 = -1
meas tran v_re6_6 find v(re6) at=$&tk6
let bits_ok = bits_ok * (v_re6_6 ge 0) * (1 - abs((v_re6_6 gt vh) - 1))
let nbits = nbits + 1
let v_rd7_6 = -1
meas tran v_rd7_6 find v(rd7) at=$&tk6
let bits_ok = bits_ok * (v_rd7_6 ge 0) * (1 - abs((v_rd7_6 gt vh) - 0))
let nbits = nbits + 1
let v_re7_6 = -1
meas tran v_re7_6 find v(re7) at=$&tk6
let bits_ok = bits_ok * (v_re7_6 ge 0) * (1 - abs((v_re7_6 gt vh) - 0))
let nbits = nbits + 1

* STEP 1 LATCHES
let lc0 = -1
meas tran lc0 when v(xdes.ck_e)=vh fall=1 td=8.60n
let lc1 = -1
meas tran lc1 when v(xdes.ck_l)=vh fall=1 td=8.80n
let ts0 = -1
meas tran ts0 when v(s0)=vh cross=1 td=7.00n
let ts0n = -1
meas tran ts0n when v(s0)=vh cross=1 td=9.00n
let ts4 = -1
meas tran ts4 when v(s4)=vh cross=1 td=7.20n
let ts4n = -1
meas tran ts4n when v(s4)=vh cross=1 td=9.20n
let ts1 = -1
meas tran ts1 when v(s1)=vh cross=1 td=7.40n
let ts1n = -1
meas tran ts1n when v(s1)=vh cross=1 td=9.40n
let latch_setup_ps = 1e12*min(lc0-ts0, min(lc1-ts4, lc1-ts1))
let latch_hold_ps = 1e12*min(ts0n-lc0, min(ts4n-lc1, ts1n-lc1))

* STEP 1 FRAME REGISTER
let tck_r = -1
meas tran tck_r when v(xdes.ck_r)=vh rise=1 td=9.30n
let ti0 = -1
meas tran ti0 when v(xdes.l0)=vh cross=1 td=7.60n
let tn0 = -1
meas tran tn0 when v(xdes.l0)=vh cross=1 td=9.60n
let ti1 = -1
meas tran ti1 when v(xdes.l4)=vh cross=1 td=7.60n
let tn1 = -1
meas tran tn1 when v(xdes.l4)=vh cross=1 td=9.60n
let ti2 = -1
meas tran ti2 when v(xdes.l1)=vh cross=1 td=7.60n
let tn2 = -1
meas tran tn2 when v(xdes.l1)=vh cross=1 td=9.60n
let ti3 = -1
meas tran ti3 when v(s5)=vh cross=1 td=7.60n
let tn3 = -1
meas tran tn3 when v(s5)=vh cross=1 td=9.60n
let ti4 = -1
meas tran ti4 when v(s2)=vh cross=1 td=7.60n
let tn4 = -1
meas tran tn4 when v(s2)=vh cross=1 td=9.60n
let ti5 = -1
meas tran ti5 when v(s6)=vh cross=1 td=7.60n
let tn5 = -1
meas tran tn5 when v(s6)=vh cross=1 td=9.60n
let ti6 = -1
meas tran ti6 when v(s3)=vh cross=1 td=7.60n
let tn6 = -1
meas tran tn6 when v(s3)=vh cross=1 td=9.60n
let ti7 = -1
meas tran ti7 when v(s7)=vh cross=1 td=7.60n
let tn7 = -1
meas tran tn7 when v(s7)=vh cross=1 td=9.60n
let step1_setup_ps = 1e12*(tck_r-max(ti0,max(ti1,max(ti2,max(ti3,max(ti4,max(ti5,max(ti6,ti7))))))))
let step1_hold_ps = 1e12*(min(tn0,min(tn1,min(tn2,min(tn3,min(tn4,min(tn5,min(tn6,tn7)))))))-tck_r)

* STEP 2
let tck_h = -1
meas tran tck_h when v(xdes.ck_h)=vh rise=1 td=8.70n
let tck_o = -1
meas tran tck_o when v(xdes.ck_o)=vh rise=1 td=10.60n
let ta0 = -1
meas tran ta0 when v(xdes.r0)=vh cross=1 td=7.30n
let tb0 = -1
meas tran tb0 when v(xdes.r0)=vh cross=1 td=9.30n
let tc0 = -1
meas tran tc0 when v(xdes.r0)=vh cross=1 td=11.30n
let ta1 = -1
meas tran ta1 when v(xdes.r1)=vh cross=1 td=7.30n
let tb1 = -1
meas tran tb1 when v(xdes.r1)=vh cross=1 td=9.30n
let tc1 = -1
meas tran tc1 when v(xdes.r1)=vh cross=1 td=11.30n
let ta2 = -1
meas tran ta2 when v(xdes.r2)=vh cross=1 td=7.30n
let tb2 = -1
meas tran tb2 when v(xdes.r2)=vh cross=1 td=9.30n
let tc2 = -1
meas tran tc2 when v(xdes.r2)=vh cross=1 td=11.30n
let ta3 = -1
meas tran ta3 when v(xdes.r3)=vh cross=1 td=7.30n
let tb3 = -1
meas tran tb3 when v(xdes.r3)=vh cross=1 td=9.30n
let tc3 = -1
meas tran tc3 when v(xdes.r3)=vh cross=1 td=11.30n
let ta4 = -1
meas tran ta4 when v(xdes.r4)=vh cross=1 td=7.30n
let tb4 = -1
meas tran tb4 when v(xdes.r4)=vh cross=1 td=9.30n
let tc4 = -1
meas tran tc4 when v(xdes.r4)=vh cross=1 td=11.30n
let ta5 = -1
meas tran ta5 when v(xdes.r5)=vh cross=1 td=7.30n
let tb5 = -1
meas tran tb5 when v(xdes.r5)=vh cross=1 td=9.30n
let tc5 = -1
meas tran tc5 when v(xdes.r5)=vh cross=1 td=11.30n
let ta6 = -1
meas tran ta6 when v(xdes.r6)=vh cross=1 td=7.30n
let tb6 = -1
meas tran tb6 when v(xdes.r6)=vh cross=1 td=9.30n
let tc6 = -1
meas tran tc6 when v(xdes.r6)=vh cross=1 td=11.30n
let ta7 = -1
meas tran ta7 when v(xdes.r7)=vh cross=1 td=7.30n
let tb7 = -1
meas tran tb7 when v(xdes.r7)=vh cross=1 td=9.30n
let tc7 = -1
meas tran tc7 when v(xdes.r7)=vh cross=1 td=11.30n
let h_setup = tck_h-max(ta0,max(ta1,max(ta2,max(ta3,max(ta4,max(ta5,max(ta6,ta7)))))))
let h_hold = min(tb0,min(tb1,min(tb2,min(tb3,min(tb4,min(tb5,min(tb6,tb7)))))))-tck_h
* the older half leaves H one flop delay after its edge, taken from R's own delay
let cq_max = max(tb0,max(tb1,max(tb2,max(tb3,max(tb4,max(tb5,max(tb6,tb7)))))))-tck_r
let cq_min = min(tb0,min(tb1,min(tb2,min(tb3,min(tb4,min(tb5,min(tb6,tb7)))))))-tck_r
let o_setup = min(tck_o-max(tb0,max(tb1,max(tb2,max(tb3,max(tb4,max(tb5,max(tb6,tb7))))))), tck_o-tck_h-cq_max)
let o_hold = min(min(tc0,min(tc1,min(tc2,min(tc3,min(tc4,min(tc5,min(tc6,tc7)))))))-tck_o, tck_h+4n+cq_min-tck_o)
let step2_setup_ps = 1e12*min(h_setup, o_setup)
let step2_hold_ps = 1e12*min(h_hold, o_hold)

* OUTPUT TIMING AND SAMPLER STAND-IN DELAY
let to0 = -1
meas tran to0 when v(rd0)=vh cross=1 td=10.60n
let ts7c = -1
meas tran ts7c when v(cke3)=vh rise=1 td=8.60n
let ts7 = -1
meas tran ts7 when v(s7)=vh cross=1 td=8.60n
let rclk_to_rd_ps = 1e12*(to0-tr3)
let sampler_delay_ps = 1e12*(ts7-ts7c)
let margins_ok = (lc0 gt 0)*(lc1 gt 0)*(ts0 gt 0)*(ts0n gt 0)*(ts4 gt 0)*(ts4n gt 0)*(ts1 gt 0)*(ts1n gt 0)*(tck_r gt 0)*(tck_h gt 0)*(tck_o gt 0)
let margins_ok = margins_ok * (min(ti0,min(ti1,min(ti2,min(ti3,min(ti4,min(ti5,min(ti6,ti7))))))) gt 0)
let margins_ok = margins_ok * (min(tn0,min(tn1,min(tn2,min(tn3,min(tn4,min(tn5,min(tn6,tn7))))))) gt 0)
let margins_ok = margins_ok * (min(ta0,min(ta1,min(ta2,min(ta3,min(ta4,min(ta5,min(ta6,ta7))))))) gt 0)
let margins_ok = margins_ok * (min(tb0,min(tb1,min(tb2,min(tb3,min(tb4,min(tb5,min(tb6,tb7))))))) gt 0)
let margins_ok = margins_ok * (min(tc0,min(tc1,min(tc2,min(tc3,min(tc4,min(tc5,min(tc6,tc7))))))) gt 0)

* POWER
meas tran ides avg i(vdes) from=11.0n to=19.0n
let power_mw = -1e3*ides*v(vdes)[0]

echo "bits_ok = $&bits_ok"
echo "bits_checked = $&nbits"
echo "margins_measured = $&margins_ok"
echo "latch_setup_ps = $&latch_setup_ps"
echo "latch_hold_ps = $&latch_hold_ps"
echo "step1_setup_ps = $&step1_setup_ps"
echo "step1_hold_ps = $&step1_hold_ps"
echo "step2_setup_ps = $&step2_setup_ps"
echo "step2_hold_ps = $&step2_hold_ps"
echo "rclk_to_rd_ps = $&rclk_to_rd_ps"
echo "sampler_delay_ps = $&sampler_delay_ps"
echo "power_mw = $&power_mw"
.endc
.end

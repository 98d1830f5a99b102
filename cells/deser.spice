.subckt deser s0 s1 s2 s3 s4 s5 s6 s7 ckd0 ckd1 cke3 rclk rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7 rtog vdd vss

* CLOCK BUFFERS
* Every clock input sees the same small inverter, which keeps the phase generator loads equal.
* The holding latches open on the low phase of ckd0 and cke3 and close on their rising edges,
* which are the phase generator's accurate edges.
Xbl ckd0 ck_l vdd vss deser_inv wn=0.5 wp=1
Xbe cke3 ck_e vdd vss deser_inv wn=0.5 wp=1
Xbr1 ckd1 ckr_b vdd vss deser_inv wn=0.5 wp=1
Xbr2 ckr_b ck_r vdd vss deser_inv wn=2 wp=4
Xbo1 rclk ck_ob vdd vss deser_inv wn=0.5 wp=1
Xbo2 ck_ob ck_o vdd vss deser_inv wn=2 wp=4
Xbh1 ck_o ck_h vdd vss deser_inv wn=1.5 wp=3 $ rises on the rclk falling edge
Cw_ck_r ck_r vss 10f $ across the eight step 1 flops
Cw_ck_o ck_o vss 21f $ across the seventeen output flops
Cw_ck_h ck_h vss 10f
Cw_ck_l ck_l vss 3f
Cw_ck_e ck_e vss 2f

* STEP 1 HOLDING LATCHES
* The first three samples of a frame would change again before the ckd1 edge that collects the
* frame, so latches hold them past it.
Xl0 s0 ck_e l0 vdd vss deser_latch
Xl4 s4 ck_l l4 vdd vss deser_latch
Xl1 s1 ck_l l1 vdd vss deser_latch

* STEP 1 FRAME REGISTER ON CKD1
Xr0 l0 ck_r r0 vdd vss deser_dff
Xr4 l4 ck_r r4 vdd vss deser_dff
Xr1 l1 ck_r r1 vdd vss deser_dff
Xr5 s5 ck_r r5 vdd vss deser_dff
Xr2 s2 ck_r r2 vdd vss deser_dff
Xr6 s6 ck_r r6 vdd vss deser_dff
Xr3 s3 ck_r r3 vdd vss deser_dff
Xr7 s7 ck_r r7 vdd vss deser_dff
Cw_r0 r0 vss 5f
Cw_r1 r1 vss 5f
Cw_r2 r2 vss 5f
Cw_r3 r3 vss 5f
Cw_r4 r4 vss 5f
Cw_r5 r5 vss 5f
Cw_r6 r6 vss 5f
Cw_r7 r7 vss 5f

* STEP 2 OLDER FRAME ON RCLK FALLING
Xh0 r0 ck_h h0 vdd vss deser_dff
Xh1 r1 ck_h h1 vdd vss deser_dff
Xh2 r2 ck_h h2 vdd vss deser_dff
Xh3 r3 ck_h h3 vdd vss deser_dff
Xh4 r4 ck_h h4 vdd vss deser_dff
Xh5 r5 ck_h h5 vdd vss deser_dff
Xh6 r6 ck_h h6 vdd vss deser_dff
Xh7 r7 ck_h h7 vdd vss deser_dff

* STEP 2 OUTPUT REGISTER ON RCLK RISING
Xod0 h0 ck_o rd0 vdd vss deser_dff
Xod1 h1 ck_o rd1 vdd vss deser_dff
Xod2 h2 ck_o rd2 vdd vss deser_dff
Xod3 h3 ck_o rd3 vdd vss deser_dff
Xod4 r0 ck_o rd4 vdd vss deser_dff
Xod5 r1 ck_o rd5 vdd vss deser_dff
Xod6 r2 ck_o rd6 vdd vss deser_dff
Xod7 r3 ck_o rd7 vdd vss deser_dff
Xoe0 h4 ck_o re0 vdd vss deser_dff
Xoe1 h5 ck_o re1 vdd vss deser_dff
Xoe2 h6 ck_o re2 vdd vss deser_dff
Xoe3 h7 ck_o re3 vdd vss deser_dff
Xoe4 r4 ck_o re4 vdd vss deser_dff
Xoe5 r5 ck_o re5 vdd vss deser_dff
Xoe6 r6 ck_o re6 vdd vss deser_dff
Xoe7 r7 ck_o re7 vdd vss deser_dff

* TOGGLE BIT
* rtog turns on every rclk rising edge, with the sixteen bits. rclk runs only on strobe edges and a
* burst is whole bytes, so every rise brings the two frames taken since the one before; the first
* rise of a burst brings the last two frames of the burst before.
Xot tog_d ck_o rtog vdd vss deser_dff
Xti rtog tog_d vdd vss deser_inv wn=0.42 wp=0.42 $ minimum, adds about 1 fF to rtog
.ends

* Static master-slave flop, rising edge
.subckt deser_dff d clk q vdd vss
Xcb clk cb vdd vss deser_inv wn=0.42 wp=0.84

* MASTER
XMt1n d cb m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1p d clk m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xm1 m mb vdd vss deser_inv wn=0.5 wp=1
Xm2 mb mf vdd vss deser_inv wn=0.42 wp=0.42 $ keeper
XMt2n mf clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt2p mf cb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE
XMt3n mb clk s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt3p mb cb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs1 s q vdd vss deser_inv wn=0.84 wp=1.68 $ drives the logic flop and its wire
Xs2 q sf vdd vss deser_inv wn=0.42 wp=0.42 $ keeper
XMt4n sf cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt4p sf clk s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* Static latch, transparent while clk is high
.subckt deser_latch d clk q vdd vss
Xcb clk cb vdd vss deser_inv wn=0.42 wp=0.84
XMt1n d clk m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1p d cb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi1 m mb vdd vss deser_inv wn=0.5 wp=1
Xi2 mb q vdd vss deser_inv wn=0.84 wp=1.68
XMt2n q cb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt2p q clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt deser_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

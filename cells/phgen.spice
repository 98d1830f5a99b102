.subckt phgen ckd cke rst dqin ckd0 ckd1 ckd2 ckd3 cke0 cke1 cke2 cke3 rclk dq dqb vdd vss

* CLOCK SPLITTERS
Xsplit_d ckd ck_d ckb_d vdd vss phgen_split
Xsplit_e cke ck_e ckb_e vdd vss phgen_split

* DIVIDERS
Xdiv_d ck_d ckb_d rst ckd0 ckd1 ckd2 ckd3 rclk vdd vss phgen_div
Xdiv_e ck_e ckb_e rst cke0 cke1 cke2 cke3 rclk_e vdd vss phgen_div
* The edge divider carries its own rclk copy so that both dividers see the same loads.
Cw_rclk_e rclk_e vss 13f $ same as the rclk route

* MATCHED DQ PATH
* The data sees the clock splitter, a divider latch held transparent and the same output stage,
* so supply and temperature move its delay together with ckd to ckd0.
Xsplit_q dqin dq_t dq_c vdd vss phgen_split
Xcopy dq_q dq_qb vdd vdd dq_t dq_c vss vdd vss phgen_latch
* Pull-ups driven from the splitter give the copy a fast rise on both sides, so the dq and dqb
* crossing follows the pulled-down side the way a clock phase does.
XMup_q dq_q dq_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles within a bit at ss_cold
XMup_qb dq_qb dq_t vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdummy_t dq_t vdd vss phgen_gate w=3 $ counter latch on the divider clock, less the wider pull-up
Xdummy_c dq_c vdd vss phgen_gate w=3
Xdummy_q dq_q vdd vss phgen_gate w=4 $ latch fanout in the divider
Xdummy_qb dq_qb vdd vss phgen_gate w=4
Xout_p dq_qb rst dq vdd vss phgen_dqout wn=3 wp=6
Xout_n dq_q rst dqb vdd vss phgen_dqout wn=3 wp=6
.ends

.subckt phgen_div ck ckb rst o0 o1 o2 o3 orc vdd vss

* LATCH PAIR
* A follows while ck is high and B while ckb is high, so A turns on ck rising edges and B one
* half period later. Reset clears both with the clock idle low.
Xa qa qb_a qb_b q_b ck ck rst vdd vss phgen_latch
Xb q_b qb_b qa qb_a ckb ckb rst vdd vss phgen_latch

* RCLK COUNTER
* E toggles on the ck edges that raise A, so rclk rises with o0 on every other edge.
Xe qe qb_e qf qb_f ck ck rst vdd vss phgen_latch
Xf qf qb_f qe qb_e qa qb_a ckb vdd vss phgen_xlatch

* LOAD BALANCE
* Every latch node carries the same gate load, which keeps the four phases in quadrature.
Xload_b1 q_b vdd vss phgen_gate w=2 $ stands for the counter inputs on A
Xload_b2 qb_b vdd vss phgen_gate w=2
Xload_e1 qe vdd vss phgen_gate w=2 $ stands for the B input on A
Xload_e2 qb_e vdd vss phgen_gate w=2

* OUTPUT STAGES
Xo0 qb_a rst o0 vdd vss phgen_out wn=3 wp=6
Xo1 qb_b rst o1 vdd vss phgen_out wn=3 wp=6
Xo2 qa rst o2 vdd vss phgen_out wn=3 wp=6
Xo3 q_b rst o3 vdd vss phgen_out wn=3 wp=6
Xorc qb_e rst orc vdd vss phgen_out wn=3 wp=6
Cw_qa qa vss 2f
Cw_qb_a qb_a vss 2f
Cw_q_b q_b vss 2f
Cw_qb_b qb_b vss 2f
Cw_qe qe vss 2f
Cw_qb_e qb_e vss 2f
.ends

* Clocked differential latch: qb is pulled low by ca and a, q by cb and b, and a cross-coupled
* pair restores and holds the levels. Every phase output is taken from the node that a stack pulls
* low, so the four phases share one edge shape and skip the slow keeper rise.
.subckt phgen_latch q qb a b ca cb r vdd vss
XMca qb ca na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacks overpower the keepers at every corner
XMa na a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb q cb nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb nb b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, weak against the stack
XMpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMr q r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, overrides the keeper
XMrb qb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ junction twin of the reset
.ends

* Counter latch: q follows the XNOR of (e, x) while c is high.
.subckt phgen_xlatch q qb e eb x xb c vdd vss
XMc1 qb c n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1 n1 e m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx1 m1 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2 n1 eb m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx2 m2 xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2 q c n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe3 n2 e m3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx3 m3 xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe4 n2 eb m4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx4 m4 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* Single-ended to differential: an input pair, then two inverters against a pass gate and one
* inverter, pulled into step by a cross-coupled pair at the outputs.
* The input pair keeps the delay line's output edges off the split. Driven directly, the pass gate
* hung the third inverter's gate on the delay line output, whose slow rise then showed up as
* rise-fall difference in the clocks and the data copy.
.subckt phgen_split in t c vdd vss
Xa in na vdd vss phgen_inv wn=1 wp=2 $ the 1/2 um input that the delay line is sized for
Xb na nb vdd vss phgen_inv wn=2 wp=4 $ drives the split; ratio and fanout of the input inverter, so their skews cancel
Cw_na na vss 1f
Cw_nb nb vss 2f
Xi1 nb nt vdd vss phgen_inv wn=0.84 wp=1.68
Xi2 nt t vdd vss phgen_inv wn=3 wp=6 $ four latch clocks
XMtn nb vdd nc vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized to match the two paths
XMtp nb vss nc vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xi3 nc c vdd vss phgen_inv wn=3 wp=6
Xk1 t c vdd vss phgen_inv wn=1 wp=2
Xk2 c t vdd vss phgen_inv wn=1 wp=2
Cw_t t vss 5f $ clock spine to four latches
Cw_c c vss 5f
.ends

* Output stage, driven from the falling side of a latch. An enable latch, set once the phase
* has been low after reset, keeps a partial first pulse off the output.
.subckt phgen_out x rst y vdd vss wn=3 wp=6
Xen1 rst enb en vdd vss phgen_nor
Xen2 x en enb vdd vss phgen_nor
XMn1 z x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMn2 z enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1 z x m vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMp2 m enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbuf z zb vdd vss phgen_inv wn=1 wp=2
Xdrv zb y vdd vss phgen_inv wn={wn} wp={wp} $ a sampler clock and its route
Cw_z z vss 1f
.ends

* The data copy of the output stage. Data needs no first-pulse guard: with it, dqb stayed low
* until the first '1' after reset, so the samplers saw no difference through the preamble. The
* enable is held on, and a gate load stands in for the unused enable input.
.subckt phgen_dqout x rst y vdd vss wn=3 wp=6
Xen1 rst enb en vdd vss phgen_nor
Xen2 vdd en enb vdd vss phgen_nor
Xload x vdd vss phgen_gate w=1.26 $ the enable input's gates on x
XMn1 z x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMn2 z enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1 z x m vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMp2 m enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbuf z zb vdd vss phgen_inv wn=1 wp=2
Xdrv zb y vdd vss phgen_inv wn={wn} wp={wp} $ eight sampler inputs and their route
Cw_z z vss 1f
.ends

.subckt phgen_nor a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt phgen_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Dummy gate load on a node
.subckt phgen_gate g vdd vss w=2
XMg vss g vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

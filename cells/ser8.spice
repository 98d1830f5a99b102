.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ckq0 ckq90 ckq180 ckq270 dout vdd vss
* BYTE CLOCK AND HALF SELECT
* The byte is taken on the falling edge of ck250, 1.7 ns after the launch, and
* sel picks d0 to d3 while ck250 is low.
Xsel ck250 sel vdd vss ser8_inv wn=1.68 wp=3.36 $ eight register clocks and four gates
Xselb sel selb vdd vss ser8_inv wn=0.84 wp=1.68 $ four gates
Cw_sel sel vss 10f $ runs along the byte register

* BYTE REGISTER
Xbyte0 d0 sel q0 vdd vss ser8_dff
Xbyte1 d1 sel q1 vdd vss ser8_dff
Xbyte2 d2 sel q2 vdd vss ser8_dff
Xbyte3 d3 sel q3 vdd vss ser8_dff
Xbyte4 d4 sel q4 vdd vss ser8_dff
Xbyte5 d5 sel q5 vdd vss ser8_dff
Xbyte6 d6 sel q6 vdd vss ser8_dff
Xbyte7 d7 sel q7 vdd vss ser8_dff

* TWO TO ONE
* Streams are named by the quarter-rate phase whose window sends them.
Xfirst_p180 q0 sel first_p180 vdd vss ser8_nand2
Xsecond_p180 q4 selb second_p180 vdd vss ser8_nand2
Xhalf_p180 first_p180 second_p180 half_p180 vdd vss ser8_nand2
Xfirst_p270 q1 sel first_p270 vdd vss ser8_nand2
Xsecond_p270 q5 selb second_p270 vdd vss ser8_nand2
Xhalf_p270 first_p270 second_p270 half_p270 vdd vss ser8_nand2
Xfirst_p0 q2 sel first_p0 vdd vss ser8_nand2
Xsecond_p0 q6 selb second_p0 vdd vss ser8_nand2
Xhalf_p0 first_p0 second_p0 half_p0 vdd vss ser8_nand2
Xfirst_p90 q3 sel first_p90 vdd vss ser8_nand2
Xsecond_p90 q7 selb second_p90 vdd vss ser8_nand2
Xhalf_p90 first_p90 second_p90 half_p90 vdd vss ser8_nand2

* STREAM REGISTERS
* A stream register is clocked by the inverted opposite phase, one stage after the
* phase edge. Every phase input drives the same inverter and two registers, so the
* registers on ckq0 and ckq180 only balance the clock loads.
* Streams p180 and p0 are reloaded 500 ps before their windows and p270 and p90 1 ns
* before. Every reload is at least 500 ps clear of the window it follows.
Xstreams_a ckq270 half_p180 half_p270 s180 s270 vdd vss ser8_streams
Xstreams_b ckq90 half_p0 half_p90 s0 s90 vdd vss ser8_streams
Xbalance_a ckq180 vss vss balance_a balance_b vdd vss ser8_streams
Xbalance_b ckq0 vss vss balance_c balance_d vdd vss ser8_streams

* FOUR TO ONE
* Phase p sends its stream while ckq(p) and ckq(p-90) are both high. Every phase
* input drives the start input of one gate and the end input of the next, and the
* merge gates are built as two mirrored stacks, so no phase sits on a faster input.
Xwindow0 s0 ckq0 ckq270 window0 vdd vss ser8_window
Xwindow90 s90 ckq90 ckq0 window90 vdd vss ser8_window
Xwindow180 s180 ckq180 ckq90 window180 vdd vss ser8_window
Xwindow270 s270 ckq270 ckq180 window270 vdd vss ser8_window
Xeven window0 window180 even vdd vss ser8_merge_nand
Xodd window90 window270 odd vdd vss ser8_merge_nand
Xmerge even odd merge vdd vss ser8_merge_nor
Cw_merge merge vss 2f

* OUTPUT
Xout merge dout vdd vss ser8_inv wn=2 wp=4 $ drives txdrv and about 10 fF of wire
Cw_dout dout vss 5f
.ends ser8

* Two stream registers on one phase input, clocked by its inverse
.subckt ser8_streams ckq da db qa qb vdd vss
Xck ckq fck vdd vss ser8_inv wn=0.84 wp=1.68 $ two register clocks
Xa da fck qa vdd vss ser8_dff
Xb db fck qb vdd vss ser8_dff
.ends ser8_streams

* Static master-slave flop, rising edge
.subckt ser8_dff d ck q vdd vss
* CLOCK
Xck ck ckn vdd vss ser8_inv wn=0.64 wp=1.28 $ four pass gates

* MASTER
Xm1 m1 d ckn ck vdd vss ser8_pass
Xm2 m1 m2 vdd vss ser8_inv wn=0.42 wp=0.84 $ a pass gate and the feedback inverter
Xm3 m2 m3 vdd vss ser8_inv wn=0.42 wp=0.84 $ feedback, minimum
Xm4 m1 m3 ck ckn vdd vss ser8_pass

* SLAVE
Xs1 s1 m2 ck ckn vdd vss ser8_pass
Xs2 s1 q vdd vss ser8_inv wn=0.84 wp=1.68 $ drives a select gate or a window gate
Xs3 q s3 vdd vss ser8_inv wn=0.42 wp=0.84 $ feedback, minimum
Xs4 s1 s3 ckn ck vdd vss ser8_pass
.ends ser8_dff

* Pass gate, on while n is high and p is low
.subckt ser8_pass x y n p vdd vss
XMn x n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter gate
XMp x p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter gate
.ends ser8_pass

* Two-to-one gate: a NAND2 with a on the output side of the stack
.subckt ser8_nand2 a b y vdd vss
XMPa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one PMOS against a stack of two NMOS of the same width
XMPb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNa y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the stack of two
XMNb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ser8_nand2

* Window gate: a NAND3 with the start phase s on the output side and the stream d at the bottom,
* which has settled before the window opens
.subckt ser8_window d s e y vdd vss
XMPd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack sized for equal rise and fall at dout
XMPs y s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPe y e vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNs y s a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, same sizing
XMNe a e b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNd b d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ser8_window

* Merge NAND2 of two mirrored NMOS stacks, so both inputs see the same pull-down
.subckt ser8_merge_nand a b y vdd vss
XMPa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise matches the two stacks' fall
XMPb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNa y a x vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ two stacks in parallel
XMNb x b vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMNc y b z vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMNd z a vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends ser8_merge_nand

* Merge NOR2 of two mirrored PMOS stacks, so both inputs see the same pull-up
.subckt ser8_merge_nor a b y vdd vss
XMNa y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fall matches the two stacks' rise
XMNb y b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPa y a x vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two stacks in parallel
XMPb x b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPc y b z vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPd z a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends ser8_merge_nor

* Inverter with 0.29 um of diffusion each side
.subckt ser8_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ser8_inv

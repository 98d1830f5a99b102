deser deserialiser: two bursts with postamble, idle and phase generator reset, clocks from phgen
.option num_threads=1
.option klu
.include $ROOT/benches/lib/routes.spice

* EDGE STROBE OFFSET
* Edge strobe delay after the data strobe. The edge strobe and the edge samplers' inputs
* are written for 250 ps and move with it as a whole.
.param edge_offset=250p
.csparam edge_shift={edge_offset-250p}

* SUPPLIES
* The deserialiser has its own source so that its power is read on its own.
Vdd vdd 0 {vdd}
Vdes vdes 0 {vdd}

* STROBE
* Burst 1 from 3 ns: 8 preamble edges, 32 bits, 16 postamble edges; the
* phase generator is reset from 32.5 to 34.5 ns in the idle gap; burst 2 from 36 ns: 8
* preamble edges, 8 bits, 16 postamble edges. One DQS edge each UI; the edge tap is
* edge_offset later. Strobe and reset each pass two kit inverters.
Vck ck_src 0 PWL(0 0 3.000n 0 3.040n {vdd} 3.500n {vdd} 3.540n 0 4.000n 0 4.040n {vdd} 4.500n {vdd} 4.540n 0 5.000n 0 5.040n {vdd} 5.500n {vdd} 5.540n 0 6.000n 0 6.040n {vdd} 6.500n {vdd} 6.540n 0 7.000n 0 7.040n {vdd} 7.500n {vdd} 7.540n 0 8.000n 0 8.040n {vdd} 8.500n {vdd} 8.540n 0 9.000n 0 9.040n {vdd} 9.500n {vdd} 9.540n 0 10.000n 0 10.040n {vdd} 10.500n {vdd} 10.540n 0 11.000n 0 11.040n {vdd} 11.500n {vdd} 11.540n 0 12.000n 0 12.040n {vdd} 12.500n {vdd} 12.540n 0 13.000n 0 13.040n {vdd} 13.500n {vdd} 13.540n 0 14.000n 0 14.040n {vdd} 14.500n {vdd} 14.540n 0 15.000n 0 15.040n {vdd} 15.500n {vdd} 15.540n 0 16.000n 0 16.040n {vdd} 16.500n {vdd} 16.540n 0 17.000n 0 17.040n {vdd} 17.500n {vdd} 17.540n 0 18.000n 0 18.040n {vdd} 18.500n {vdd} 18.540n 0 19.000n 0 19.040n {vdd} 19.500n {vdd} 19.540n 0 20.000n 0 20.040n {vdd} 20.500n {vdd} 20.540n 0 21.000n 0 21.040n {vdd} 21.500n {vdd} 21.540n 0 22.000n 0 22.040n {vdd} 22.500n {vdd} 22.540n 0 23.000n 0 23.040n {vdd} 23.500n {vdd} 23.540n 0 24.000n 0 24.040n {vdd} 24.500n {vdd} 24.540n 0 25.000n 0 25.040n {vdd} 25.500n {vdd} 25.540n 0 26.000n 0 26.040n {vdd} 26.500n {vdd} 26.540n 0 27.000n 0 27.040n {vdd} 27.500n {vdd} 27.540n 0 28.000n 0 28.040n {vdd} 28.500n {vdd} 28.540n 0 29.000n 0 29.040n {vdd} 29.500n {vdd} 29.540n 0 30.000n 0 30.040n {vdd} 30.500n {vdd} 30.540n 0 36.000n 0 36.040n {vdd} 36.500n {vdd} 36.540n 0 37.000n 0 37.040n {vdd} 37.500n {vdd} 37.540n 0 38.000n 0 38.040n {vdd} 38.500n {vdd} 38.540n 0 39.000n 0 39.040n {vdd} 39.500n {vdd} 39.540n 0 40.000n 0 40.040n {vdd} 40.500n {vdd} 40.540n 0 41.000n 0 41.040n {vdd} 41.500n {vdd} 41.540n 0 42.000n 0 42.040n {vdd} 42.500n {vdd} 42.540n 0 43.000n 0 43.040n {vdd} 43.500n {vdd} 43.540n 0 44.000n 0 44.040n {vdd} 44.500n {vdd} 44.540n 0 45.000n 0 45.040n {vdd} 45.500n {vdd} 45.540n 0 46.000n 0 46.040n {vdd} 46.500n {vdd} 46.540n 0 47.000n 0 47.040n {vdd} 47.500n {vdd} 47.540n 0 48.000n 0 48.040n {vdd} 48.500n {vdd} 48.540n 0 49.000n 0 49.040n {vdd} 49.500n {vdd} 49.540n 0 50.000n 0 50.040n {vdd} 50.500n {vdd} 50.540n 0 51.000n 0 51.040n {vdd} 51.500n {vdd} 51.540n 0)
Vce ce_src 0 PWL(0 0 3.250n 0 3.290n {vdd} 3.750n {vdd} 3.790n 0 4.250n 0 4.290n {vdd} 4.750n {vdd} 4.790n 0 5.250n 0 5.290n {vdd} 5.750n {vdd} 5.790n 0 6.250n 0 6.290n {vdd} 6.750n {vdd} 6.790n 0 7.250n 0 7.290n {vdd} 7.750n {vdd} 7.790n 0 8.250n 0 8.290n {vdd} 8.750n {vdd} 8.790n 0 9.250n 0 9.290n {vdd} 9.750n {vdd} 9.790n 0 10.250n 0 10.290n {vdd} 10.750n {vdd} 10.790n 0 11.250n 0 11.290n {vdd} 11.750n {vdd} 11.790n 0 12.250n 0 12.290n {vdd} 12.750n {vdd} 12.790n 0 13.250n 0 13.290n {vdd} 13.750n {vdd} 13.790n 0 14.250n 0 14.290n {vdd} 14.750n {vdd} 14.790n 0 15.250n 0 15.290n {vdd} 15.750n {vdd} 15.790n 0 16.250n 0 16.290n {vdd} 16.750n {vdd} 16.790n 0 17.250n 0 17.290n {vdd} 17.750n {vdd} 17.790n 0 18.250n 0 18.290n {vdd} 18.750n {vdd} 18.790n 0 19.250n 0 19.290n {vdd} 19.750n {vdd} 19.790n 0 20.250n 0 20.290n {vdd} 20.750n {vdd} 20.790n 0 21.250n 0 21.290n {vdd} 21.750n {vdd} 21.790n 0 22.250n 0 22.290n {vdd} 22.750n {vdd} 22.790n 0 23.250n 0 23.290n {vdd} 23.750n {vdd} 23.790n 0 24.250n 0 24.290n {vdd} 24.750n {vdd} 24.790n 0 25.250n 0 25.290n {vdd} 25.750n {vdd} 25.790n 0 26.250n 0 26.290n {vdd} 26.750n {vdd} 26.790n 0 27.250n 0 27.290n {vdd} 27.750n {vdd} 27.790n 0 28.250n 0 28.290n {vdd} 28.750n {vdd} 28.790n 0 29.250n 0 29.290n {vdd} 29.750n {vdd} 29.790n 0 30.250n 0 30.290n {vdd} 30.750n {vdd} 30.790n 0 36.250n 0 36.290n {vdd} 36.750n {vdd} 36.790n 0 37.250n 0 37.290n {vdd} 37.750n {vdd} 37.790n 0 38.250n 0 38.290n {vdd} 38.750n {vdd} 38.790n 0 39.250n 0 39.290n {vdd} 39.750n {vdd} 39.790n 0 40.250n 0 40.290n {vdd} 40.750n {vdd} 40.790n 0 41.250n 0 41.290n {vdd} 41.750n {vdd} 41.790n 0 42.250n 0 42.290n {vdd} 42.750n {vdd} 42.790n 0 43.250n 0 43.290n {vdd} 43.750n {vdd} 43.790n 0 44.250n 0 44.290n {vdd} 44.750n {vdd} 44.790n 0 45.250n 0 45.290n {vdd} 45.750n {vdd} 45.790n 0 46.250n 0 46.290n {vdd} 46.750n {vdd} 46.790n 0 47.250n 0 47.290n {vdd} 47.750n {vdd} 47.790n 0 48.250n 0 48.290n {vdd} 48.750n {vdd} 48.790n 0 49.250n 0 49.290n {vdd} 49.750n {vdd} 49.790n 0 50.250n 0 50.290n {vdd} 50.750n {vdd} 50.790n 0 51.250n 0 51.290n {vdd} 51.750n {vdd} 51.790n 0) td={edge_offset-250p}
Vrst rst_src 0 PWL(0 0 2n 0 2.05n {vdd} 32.5n {vdd} 32.55n 0 34.5n 0 34.55n {vdd})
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
Cw_ckd ckd 0 {route_sdl_pg}
Cw_cke cke 0 {route_sdl_pg}

* PHASE GENERATOR
Xphgen ckd cke rst 0 ckd0 ckd1 ckd2 ckd3 cke0 cke1 cke2 cke3 rclk dq dqb vdd 0 phgen

* SAMPLERS
* DQS edge e samples data bit e-9 of its burst, one edge after the bit's own edge, as the
* first lane's clocks did at tt, ss_cold and ff_hot; edge samplers see the inverted bit. Each
* sampler input is held from 0.65 ns before its source edge to 1.35 ns after it, and DQ is low
* outside the data.
Vp0 p0 0 PWL(0 0 8.350n 0 8.400n {vdd} 12.350n {vdd} 12.400n 0 14.350n 0 14.400n {vdd} 16.350n {vdd} 16.400n 0 18.350n 0 18.400n {vdd} 24.350n {vdd} 24.400n 0 41.350n 0 41.400n {vdd} 45.350n {vdd} 45.400n 0)
Vn0 n0 0 PWL(0 {vdd} 8.350n {vdd} 8.400n 0 12.350n 0 12.400n {vdd} 14.350n {vdd} 14.400n 0 16.350n 0 16.400n {vdd} 18.350n {vdd} 18.400n 0 24.350n 0 24.400n {vdd} 41.350n {vdd} 41.400n 0 45.350n 0 45.400n {vdd})
Rp0 p0 inp0 200
Rn0 n0 inn0 200
Xs0 inp0 inn0 ckd0 s0 sb0 vdd 0 sampler
Cw_s0 s0 0 {route_logic}
Cw_ckd0 ckd0 0 {route_clock}
Vp1 p1 0 PWL(0 0 6.850n 0 6.900n {vdd} 8.850n {vdd} 8.900n 0 12.850n 0 12.900n {vdd} 14.850n {vdd} 14.900n 0 16.850n 0 16.900n {vdd} 20.850n {vdd} 20.900n 0 39.850n 0 39.900n {vdd} 41.850n {vdd} 41.900n 0)
Vn1 n1 0 PWL(0 {vdd} 6.850n {vdd} 6.900n 0 8.850n 0 8.900n {vdd} 12.850n {vdd} 12.900n 0 14.850n 0 14.900n {vdd} 16.850n {vdd} 16.900n 0 20.850n 0 20.900n {vdd} 39.850n {vdd} 39.900n 0 41.850n 0 41.900n {vdd})
Rp1 p1 inp1 200
Rn1 n1 inn1 200
Xs1 inp1 inn1 ckd1 s1 sb1 vdd 0 sampler
Cw_s1 s1 0 {route_logic}
Cw_ckd1 ckd1 0 {route_clock}
Vp2 p2 0 PWL(0 0 13.350n 0 13.400n {vdd} 15.350n {vdd} 15.400n 0 17.350n 0 17.400n {vdd} 23.350n {vdd} 23.400n 0 40.350n 0 40.400n {vdd} 42.350n {vdd} 42.400n 0)
Vn2 n2 0 PWL(0 {vdd} 13.350n {vdd} 13.400n 0 15.350n 0 15.400n {vdd} 17.350n {vdd} 17.400n 0 23.350n 0 23.400n {vdd} 40.350n {vdd} 40.400n 0 42.350n 0 42.400n {vdd})
Rp2 p2 inp2 200
Rn2 n2 inn2 200
Xs2 inp2 inn2 ckd2 s2 sb2 vdd 0 sampler
Cw_s2 s2 0 {route_logic}
Cw_ckd2 ckd2 0 {route_clock}
Vp3 p3 0 PWL(0 0 7.850n 0 7.900n {vdd} 13.850n {vdd} 13.900n 0 15.850n 0 15.900n {vdd} 17.850n {vdd} 17.900n 0 21.850n 0 21.900n {vdd} 23.850n {vdd} 23.900n 0 42.850n 0 42.900n {vdd} 44.850n {vdd} 44.900n 0)
Vn3 n3 0 PWL(0 {vdd} 7.850n {vdd} 7.900n 0 13.850n 0 13.900n {vdd} 15.850n {vdd} 15.900n 0 17.850n 0 17.900n {vdd} 21.850n {vdd} 21.900n 0 23.850n 0 23.900n {vdd} 42.850n {vdd} 42.900n 0 44.850n 0 44.900n {vdd})
Rp3 p3 inp3 200
Rn3 n3 inn3 200
Xs3 inp3 inn3 ckd3 s3 sb3 vdd 0 sampler
Cw_s3 s3 0 {route_logic}
Cw_ckd3 ckd3 0 {route_clock}
Vp4 p4 0 PWL(0 0 12.600n 0 12.650n {vdd} 14.600n {vdd} 14.650n 0 16.600n 0 16.650n {vdd} 18.600n {vdd} 18.650n 0) td={edge_offset-250p}
Vn4 n4 0 PWL(0 {vdd} 12.600n {vdd} 12.650n 0 14.600n 0 14.650n {vdd} 16.600n {vdd} 16.650n 0 18.600n 0 18.650n {vdd}) td={edge_offset-250p}
Rp4 p4 inp4 200
Rn4 n4 inn4 200
Xs4 inp4 inn4 cke0 s4 sb4 vdd 0 sampler
Cw_s4 s4 0 {route_logic}
Cw_cke0 cke0 0 {route_clock}
Vp5 p5 0 PWL(0 0 9.100n 0 9.150n {vdd} 13.100n {vdd} 13.150n 0 15.100n 0 15.150n {vdd} 17.100n {vdd} 17.150n 0 21.100n 0 21.150n {vdd} 23.100n {vdd} 23.150n 0 42.100n 0 42.150n {vdd} 44.100n {vdd} 44.150n 0) td={edge_offset-250p}
Vn5 n5 0 PWL(0 {vdd} 9.100n {vdd} 9.150n 0 13.100n 0 13.150n {vdd} 15.100n {vdd} 15.150n 0 17.100n 0 17.150n {vdd} 21.100n {vdd} 21.150n 0 23.100n 0 23.150n {vdd} 42.100n {vdd} 42.150n 0 44.100n 0 44.150n {vdd}) td={edge_offset-250p}
Rp5 p5 inp5 200
Rn5 n5 inn5 200
Xs5 inp5 inn5 cke1 s5 sb5 vdd 0 sampler
Cw_s5 s5 0 {route_logic}
Cw_cke1 cke1 0 {route_clock}
Vp6 p6 0 PWL(0 0 7.600n 0 7.650n {vdd} 13.600n {vdd} 13.650n 0 15.600n 0 15.650n {vdd} 17.600n {vdd} 17.650n 0 42.600n 0 42.650n {vdd} 44.600n {vdd} 44.650n 0) td={edge_offset-250p}
Vn6 n6 0 PWL(0 {vdd} 7.600n {vdd} 7.650n 0 13.600n 0 13.650n {vdd} 15.600n {vdd} 15.650n 0 17.600n 0 17.650n {vdd} 42.600n {vdd} 42.650n 0 44.600n 0 44.650n {vdd}) td={edge_offset-250p}
Rp6 p6 inp6 200
Rn6 n6 inn6 200
Xs6 inp6 inn6 cke2 s6 sb6 vdd 0 sampler
Cw_s6 s6 0 {route_logic}
Cw_cke2 cke2 0 {route_clock}
Vp7 p7 0 PWL(0 0 14.100n 0 14.150n {vdd} 16.100n {vdd} 16.150n 0 18.100n 0 18.150n {vdd} 22.100n {vdd} 22.150n 0 41.100n 0 41.150n {vdd} 43.100n {vdd} 43.150n 0) td={edge_offset-250p}
Vn7 n7 0 PWL(0 {vdd} 14.100n {vdd} 14.150n 0 16.100n 0 16.150n {vdd} 18.100n {vdd} 18.150n 0 22.100n 0 22.150n {vdd} 41.100n {vdd} 41.150n 0 43.100n 0 43.150n {vdd}) td={edge_offset-250p}
Rp7 p7 inp7 200
Rn7 n7 inn7 200
Xs7 inp7 inn7 cke3 s7 sb7 vdd 0 sampler
Cw_s7 s7 0 {route_logic}
Cw_cke3 cke3 0 {route_clock}
Cw_rclk rclk 0 {route_logic}
Cw_dq dq 0 {route_dq_smp}
Cw_dqb dqb 0 {route_dq_smp}
Cin_dq dq 0 40f $ eight sampler inputs, about 5 fF each
Cin_dqb dqb 0 40f

* DESERIALISER UNDER TEST
Xdes s0 s1 s2 s3 s4 s5 s6 s7 ckd0 ckd1 cke3 rclk rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7 rtog vdes 0 deser

* ROUTES TO THE LOGIC
Crd0 rd0 0 {route_logic}
Crd1 rd1 0 {route_logic}
Crd2 rd2 0 {route_logic}
Crd3 rd3 0 {route_logic}
Crd4 rd4 0 {route_logic}
Crd5 rd5 0 {route_logic}
Crd6 rd6 0 {route_logic}
Crd7 rd7 0 {route_logic}
Cre0 re0 0 {route_logic}
Cre1 re1 0 {route_logic}
Cre2 re2 0 {route_logic}
Cre3 re3 0 {route_logic}
Cre4 re4 0 {route_logic}
Cre5 re5 0 {route_logic}
Cre6 re6 0 {route_logic}
Cre7 re7 0 {route_logic}
Crtog rtog 0 {route_logic}

.tran 5p 55.5n

.control
run
let vh = v(vdd)[0]/2

* READ-BACK
* Rise m of a burst comes on its DQS edge 8m and carries frames 2m-3 (rd0..3, re0..3) and 2m-2
* (rd4..7, re4..7); frame k holds the samples of edges 4k..4k+3. Per rise, expect lists
* rd0..7 then re0..7; kind is 0 for power-up states, 1 for idle, preamble and postamble
* samples, 2 and 3 for the data of bursts 1 and 2. Each word is read 1.5 ns after its rise;
* a read left at -1 is a failed measurement.
compose edge_t values 3n 7n 11n 15n 19n 23n 27n 36n 40n 44n 48n
compose expect values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 1 0 1 0 0 1 1 0 0 1 0 1 1 0 0 1 1 0 0 1 1 0 1 0 0 1 1 0 0 1 0 1 1 0 0 1 1 0 1 1 1 0 1 0 0 1 0 0 0 1 1 0 1 1 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 1 1 0 0 1 1 0 0 0 0 1 1 0 0 0 0 0
compose kind values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 2 2 2 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 1 1 1 1 1 1 1 1 2 2 2 2 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 3 3 3 1 1 1 1 1 1 1 1 3 3 3 3 3 1 1 1 1 1 1 1 1 1 1 1
let nrise = 11
let tr = vector(nrise)
let sent1 = 0
let sent2 = 0
let got1 = 0
let got2 = 0
let wrong = 0
let checked = 0
let rises = 0
let tog_moves = 0
let tog_prev = -1
let t0 = edge_t[0] - 0.1n
meas tran tog_prev find v(rtog) at=$&t0
let tog_prev = tog_prev gt vh
let k = 0
while k < nrise
  let te = edge_t[k] - 0.1n
  let tlate = edge_t[k] + 1.2n
  let t = 1
  meas tran t when v(rclk)=vh rise=1 td=$&te
  let ok = t lt tlate
  let tr[k] = ok*t
  let rises = rises + ok
  let tk = t + 1.5n
  let j = 0
  foreach o rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7
    let idx = 16*k + j
    let want = expect[idx]
    let sort = kind[idx]
    let vo = -1
    meas tran vo find v($o) at=$&tk
    let hit = ok * (vo gt -0.5) * ((vo gt vh) eq want)
    let known = sort gt 0
    let checked = checked + known
    let wrong = wrong + known*(1 - hit)
    if known*(1 - hit)
      echo "wrong sample: rise $&k output $o read $&vo"
    end
    let sent1 = sent1 + (sort eq 2)*(j lt 8)
    let sent2 = sent2 + (sort eq 3)*(j lt 8)
    let got1 = got1 + (sort eq 2)*(j lt 8)*hit
    let got2 = got2 + (sort eq 3)*(j lt 8)*hit
    let j = j + 1
  end
  let vt = -1
  meas tran vt find v(rtog) at=$&tk
  let tog = vt gt vh
  let tog_moves = tog_moves + ok*(vt gt -0.5)*(tog ne tog_prev)
  let tog_prev = tog
  let k = k + 1
end

* TOGGLE BIT AND IDLE
* Threshold crossings of rtog and rclk over the whole run, and of every output in each idle
* window: outputs from 2 ns after a burst's last rise, rclk from 1 ns after its last strobe edge,
* to the next burst's first edge or the end.
let npts = length(time)
let n1 = npts - 1
let n2 = npts - 2
let tm = time[1,$&n1]
foreach o rtog rclk
  let lv = v($o) gt vh
  let sw = abs(lv[1,$&n1] - lv[0,$&n2])
  let c_$o = mean(sw)*length(sw)
end
let idle_moves = 0
let win = (tm gt 29n) * (tm lt 36n)
foreach o rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7 rtog
  let lv = v($o) gt vh
  let sw = abs(lv[1,$&n1] - lv[0,$&n2])*win
  let idle_moves = idle_moves + mean(sw)*length(sw)
end
let win = (tm gt 31.5n) * (tm lt 36n)
let lv = v(rclk) gt vh
let sw = abs(lv[1,$&n1] - lv[0,$&n2])*win
let idle_moves = idle_moves + mean(sw)*length(sw)

let win = (tm gt 50n) * (tm lt 55.5n)
foreach o rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7 rtog
  let lv = v($o) gt vh
  let sw = abs(lv[1,$&n1] - lv[0,$&n2])*win
  let idle_moves = idle_moves + mean(sw)*length(sw)
end
let win = (tm gt 52.5n) * (tm lt 55.5n)
let lv = v(rclk) gt vh
let sw = abs(lv[1,$&n1] - lv[0,$&n2])*win
let idle_moves = idle_moves + mean(sw)*length(sw)

* PHASES WHEN THE STROBE STOPS
* Phase outputs left high 1 ns after the last strobe edge of burst 1, and 0.5 ns after the reset.
let phases_high_stopped = 0
let phases_high_reset = 0
foreach o ckd0 ckd1 ckd2 ckd3 cke0 cke1 cke2 cke3 rclk
  let va = -1
  meas tran va find v($o) at=32n
  let phases_high_stopped = phases_high_stopped + (va gt vh)
  let vb = -1
  meas tran vb find v($o) at=35n
  let phases_high_reset = phases_high_reset + (vb gt vh)
end

* OUTPUT TIMING
* rclk to every output that the expected words switch on a rise, over all rises, and to rtog on
* every rise.
compose flip values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 0 1 1 0 0 1 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 1 1 1 1 1 0 1 0 1 1 0 1 1 0 1 0 0 0 1 1 0 1 1 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 1 1 0 0 1 1 1 1 0 0 1 1 0 0 0 0 1
let cq_min = 1
let cq_max = 0
let k = 0
while k < nrise
  let tk = tr[k]
  let tlim = tk + 1.5n
  let j = 0
  foreach o rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7 rtog
    let idx = 16*k + j
    let want = 1
    if j lt 16
      let want = flip[idx]
    end
    let tc = 1
    if want*(tk gt 0)
      meas tran tc when v($o)=vh cross=1 td=$&tk
    end
    let j = j + 1
    let sw = (tk gt 0) * (tc lt tlim)
    let dl = tc - tk
    let cq_min = sw*min(cq_min, dl) + (1 - sw)*cq_min
    let cq_max = sw*max(cq_max, dl) + (1 - sw)*cq_max
  end
  let k = k + 1
end
let rclk_to_out_min_ps = 1e12*cq_min
let rclk_to_out_max_ps = 1e12*cq_max
let out_skew_ps = 1e12*(cq_max - cq_min)

* EDGE CLOCK OFFSET
* cke3 rise after the ckd3 rise in burst 1's data, searched from 250 ps before its
* expected place
let tck_d3 = -1
meas tran tck_d3 when v(ckd3)=vh rise=1 td=15n
let tck_e3 = -1
let tfrom = tck_d3 + edge_shift
meas tran tck_e3 when v(cke3)=vh rise=1 td=$&tfrom
let edge_clock_offset_ps = 1e12*(tck_e3 - tck_d3)
let offset_measured = (tck_d3 gt 0)*(tck_e3 gt 0)

* STEP MARGINS
* On data frames 4 to 7, where every sampler output toggles from frame to frame.
* The windows are set for the default edge_offset.
* STEP 1 LATCHES
let lc0 = -1
meas tran lc0 when v(xdes.ck_e)=vh fall=1 td=16.60n
let lc1 = -1
meas tran lc1 when v(xdes.ck_l)=vh fall=1 td=16.80n
let ts0 = -1
meas tran ts0 when v(s0)=vh cross=1 td=15.00n
let ts0n = -1
meas tran ts0n when v(s0)=vh cross=1 td=17.00n
let ts4 = -1
meas tran ts4 when v(s4)=vh cross=1 td=15.20n
let ts4n = -1
meas tran ts4n when v(s4)=vh cross=1 td=17.20n
let ts1 = -1
meas tran ts1 when v(s1)=vh cross=1 td=15.40n
let ts1n = -1
meas tran ts1n when v(s1)=vh cross=1 td=17.40n
let latch_setup_ps = 1e12*min(lc0-ts0, min(lc1-ts4, lc1-ts1))
let latch_hold_ps = 1e12*min(ts0n-lc0, min(ts4n-lc1, ts1n-lc1))

* STEP 1 FRAME REGISTER
let tck_r = -1
meas tran tck_r when v(xdes.ck_r)=vh rise=1 td=17.30n
let ti0 = -1
meas tran ti0 when v(xdes.l0)=vh cross=1 td=15.60n
let tn0 = -1
meas tran tn0 when v(xdes.l0)=vh cross=1 td=17.60n
let ti1 = -1
meas tran ti1 when v(xdes.l4)=vh cross=1 td=15.60n
let tn1 = -1
meas tran tn1 when v(xdes.l4)=vh cross=1 td=17.60n
let ti2 = -1
meas tran ti2 when v(xdes.l1)=vh cross=1 td=15.60n
let tn2 = -1
meas tran tn2 when v(xdes.l1)=vh cross=1 td=17.60n
let ti3 = -1
meas tran ti3 when v(s5)=vh cross=1 td=15.60n
let tn3 = -1
meas tran tn3 when v(s5)=vh cross=1 td=17.60n
let ti4 = -1
meas tran ti4 when v(s2)=vh cross=1 td=15.60n
let tn4 = -1
meas tran tn4 when v(s2)=vh cross=1 td=17.60n
let ti5 = -1
meas tran ti5 when v(s6)=vh cross=1 td=15.60n
let tn5 = -1
meas tran tn5 when v(s6)=vh cross=1 td=17.60n
let ti6 = -1
meas tran ti6 when v(s3)=vh cross=1 td=15.60n
let tn6 = -1
meas tran tn6 when v(s3)=vh cross=1 td=17.60n
let ti7 = -1
meas tran ti7 when v(s7)=vh cross=1 td=15.60n
let tn7 = -1
meas tran tn7 when v(s7)=vh cross=1 td=17.60n
let step1_setup_ps = 1e12*(tck_r-max(ti0,max(ti1,max(ti2,max(ti3,max(ti4,max(ti5,max(ti6,ti7))))))))
let step1_hold_ps = 1e12*(min(tn0,min(tn1,min(tn2,min(tn3,min(tn4,min(tn5,min(tn6,tn7)))))))-tck_r)

* STEP 2
let tck_h = -1
meas tran tck_h when v(xdes.ck_h)=vh rise=1 td=16.70n
let tck_o = -1
meas tran tck_o when v(xdes.ck_o)=vh rise=1 td=18.60n
let ta0 = -1
meas tran ta0 when v(xdes.r0)=vh cross=1 td=15.30n
let tb0 = -1
meas tran tb0 when v(xdes.r0)=vh cross=1 td=17.30n
let tc0 = -1
meas tran tc0 when v(xdes.r0)=vh cross=1 td=19.30n
let ta1 = -1
meas tran ta1 when v(xdes.r1)=vh cross=1 td=15.30n
let tb1 = -1
meas tran tb1 when v(xdes.r1)=vh cross=1 td=17.30n
let tc1 = -1
meas tran tc1 when v(xdes.r1)=vh cross=1 td=19.30n
let ta2 = -1
meas tran ta2 when v(xdes.r2)=vh cross=1 td=15.30n
let tb2 = -1
meas tran tb2 when v(xdes.r2)=vh cross=1 td=17.30n
let tc2 = -1
meas tran tc2 when v(xdes.r2)=vh cross=1 td=19.30n
let ta3 = -1
meas tran ta3 when v(xdes.r3)=vh cross=1 td=15.30n
let tb3 = -1
meas tran tb3 when v(xdes.r3)=vh cross=1 td=17.30n
let tc3 = -1
meas tran tc3 when v(xdes.r3)=vh cross=1 td=19.30n
let ta4 = -1
meas tran ta4 when v(xdes.r4)=vh cross=1 td=15.30n
let tb4 = -1
meas tran tb4 when v(xdes.r4)=vh cross=1 td=17.30n
let tc4 = -1
meas tran tc4 when v(xdes.r4)=vh cross=1 td=19.30n
let ta5 = -1
meas tran ta5 when v(xdes.r5)=vh cross=1 td=15.30n
let tb5 = -1
meas tran tb5 when v(xdes.r5)=vh cross=1 td=17.30n
let tc5 = -1
meas tran tc5 when v(xdes.r5)=vh cross=1 td=19.30n
let ta6 = -1
meas tran ta6 when v(xdes.r6)=vh cross=1 td=15.30n
let tb6 = -1
meas tran tb6 when v(xdes.r6)=vh cross=1 td=17.30n
let tc6 = -1
meas tran tc6 when v(xdes.r6)=vh cross=1 td=19.30n
let ta7 = -1
meas tran ta7 when v(xdes.r7)=vh cross=1 td=15.30n
let tb7 = -1
meas tran tb7 when v(xdes.r7)=vh cross=1 td=17.30n
let tc7 = -1
meas tran tc7 when v(xdes.r7)=vh cross=1 td=19.30n
let h_setup = tck_h-max(ta0,max(ta1,max(ta2,max(ta3,max(ta4,max(ta5,max(ta6,ta7)))))))
let h_hold = min(tb0,min(tb1,min(tb2,min(tb3,min(tb4,min(tb5,min(tb6,tb7)))))))-tck_h
* the older half leaves H one flop delay after its edge, taken from R's own delay
let cq_max = max(tb0,max(tb1,max(tb2,max(tb3,max(tb4,max(tb5,max(tb6,tb7)))))))-tck_r
let cq_min = min(tb0,min(tb1,min(tb2,min(tb3,min(tb4,min(tb5,min(tb6,tb7)))))))-tck_r
let o_setup = min(tck_o-max(tb0,max(tb1,max(tb2,max(tb3,max(tb4,max(tb5,max(tb6,tb7))))))), tck_o-tck_h-cq_max)
let o_hold = min(min(tc0,min(tc1,min(tc2,min(tc3,min(tc4,min(tc5,min(tc6,tc7)))))))-tck_o, tck_h+4n+cq_min-tck_o)
let step2_setup_ps = 1e12*min(h_setup, o_setup)
let step2_hold_ps = 1e12*min(h_hold, o_hold)
let margins_ok = (lc0 gt 0)*(lc1 gt 0)*(ts0 gt 0)*(ts0n gt 0)*(ts4 gt 0)*(ts4n gt 0)*(ts1 gt 0)*(ts1n gt 0)*(tck_r gt 0)*(tck_h gt 0)*(tck_o gt 0)
let margins_ok = margins_ok * (min(ti0,min(ti1,min(ti2,min(ti3,min(ti4,min(ti5,min(ti6,ti7))))))) gt 0)
let margins_ok = margins_ok * (min(tn0,min(tn1,min(tn2,min(tn3,min(tn4,min(tn5,min(tn6,tn7))))))) gt 0)
let margins_ok = margins_ok * (min(ta0,min(ta1,min(ta2,min(ta3,min(ta4,min(ta5,min(ta6,ta7))))))) gt 0)
let margins_ok = margins_ok * (min(tb0,min(tb1,min(tb2,min(tb3,min(tb4,min(tb5,min(tb6,tb7))))))) gt 0)
let margins_ok = margins_ok * (min(tc0,min(tc1,min(tc2,min(tc3,min(tc4,min(tc5,min(tc6,tc7))))))) gt 0)

* POWER
* Two rclk periods of burst 1's data
meas tran ides avg i(vdes) from=15n to=23n
let power_mw = -1e3*ides*v(vdes)[0]

let edge_offset_ps = 1e12*edge_shift + 250
let pre_edges = 8
let post_edges = 16
* burst 1's last data bit comes out on the rise of its DQS edge 48, postamble edge 9
let last_bit_postamble_edge = 9
let rises_expected = 11
let bits_ok = (sent1 eq 32)*(sent2 eq 8)*(got1 eq sent1)*(got2 eq sent2)*(wrong eq 0)*(rises eq rises_expected)
let tog_ok = (tog_moves eq rises)*(c_rtog eq rises_expected)*(idle_moves eq 0)
echo "bits_ok = $&bits_ok"
echo "tog_ok = $&tog_ok"
echo "burst1_bits_sent = $&sent1"
echo "burst1_bits_delivered = $&got1"
echo "burst2_bits_sent = $&sent2"
echo "burst2_bits_delivered = $&got2"
echo "samples_checked = $&checked"
echo "samples_wrong = $&wrong"
echo "rclk_rises = $&rises"
echo "rclk_rises_expected = $&rises_expected"
echo "rtog_moves_on_rises = $&tog_moves"
echo "rtog_moves_total = $&c_rtog"
echo "idle_output_moves = $&idle_moves"
echo "pre_edges = $&pre_edges"
echo "post_edges = $&post_edges"
echo "last_bit_postamble_edge = $&last_bit_postamble_edge"
echo "phases_high_stopped = $&phases_high_stopped"
echo "phases_high_reset = $&phases_high_reset"
echo "rclk_to_out_min_ps = $&rclk_to_out_min_ps"
echo "rclk_to_out_max_ps = $&rclk_to_out_max_ps"
echo "out_skew_ps = $&out_skew_ps"
echo "margins_measured = $&margins_ok"
echo "latch_setup_ps = $&latch_setup_ps"
echo "latch_hold_ps = $&latch_hold_ps"
echo "step1_setup_ps = $&step1_setup_ps"
echo "step1_hold_ps = $&step1_hold_ps"
echo "step2_setup_ps = $&step2_setup_ps"
echo "step2_hold_ps = $&step2_hold_ps"
echo "power_mw = $&power_mw"
echo "edge_offset_ps = $&edge_offset_ps"
echo "offset_measured = $&offset_measured"
echo "edge_clock_offset_ps = $&edge_clock_offset_ps"
.endc
.end

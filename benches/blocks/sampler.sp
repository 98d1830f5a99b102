sampler: clock-to-q, 50 mV resolution and input capacitance
.option num_threads=1
.include $ROOT/benches/lib/routes.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_ac vdd_ac 0 {vdd}

* CLOCK BUFFER
* 500 MHz, rising edges at sampler clk near 1 ns + k*2 ns
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 950p 2n)
XCN1 clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP1 clk_mid clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN2 clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP2 clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_clk clk 0 {route_clock}

* FULL-SWING DATA
* dq toggles every period in the precharge phase, through two kit inverters
Vdata data_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1950p 4n)
XDN1 dqb data_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1 dqb data_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 dq dqb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2 dq dqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dq dq 0 {route_dq_smp}
Cw_dqb dqb 0 {route_dq_smp}
Xfull dq dqb clk q qb vdd 0 sampler

* SMALL DIFFERENTIAL
* +50 mV and -50 mV alternate every period around 0.9 V, behind 100 ohm
Vsp sp_src 0 PULSE({0.9+0.025} {0.9-0.025} 0.5n 50p 50p 1950p 4n)
Vsn sn_src 0 PULSE({0.9-0.025} {0.9+0.025} 0.5n 50p 50p 1950p 4n)
Rsp sp_src small_p 100
Rsn sn_src small_n 100
Xsmall small_p small_n clk qs qsb vdd 0 sampler

* DESERIALISER INPUTS AND ROUTES
XQN1 lq1 q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP1 lq1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN2 lq2 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP2 lq2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN3 lq3 qs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP3 lq3 qs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN4 lq4 qsb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP4 lq4 qsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_q q 0 {route_logic}
Cw_qb qb 0 {route_logic}
Cw_qs qs 0 {route_logic}
Cw_qsb qsb 0 {route_logic}

* INPUT CAPACITANCE COPIES
* One copy held in precharge, one held in evaluation with a 100 mV decision, each on its own supply.
Vin_pre in_pre 0 dc 0.9 ac 1
Vin_eval in_eval 0 dc 0.95 ac 1
Vref_eval ref_eval 0 0.85
Xpre in_pre ref_eval 0 cq1 cq2 vdd_ac 0 sampler
Xeval in_eval ref_eval vdd_ac cq3 cq4 vdd_ac 0 sampler

.control
tran 5p 17n
let half = v(vdd)[0]/2
let worst = 0
let worst_small = 0
let ok = 1
let k = 2
while k <= 8
  let tq = 0
  let ts = 0
  let t_edge = 1n + (k - 1) * 2n - 0.2n
  meas tran tc when v(clk)=$&half rise=1 td=$&t_edge
  let t_check = tc + 1.0n
  meas tran vq find v(q) at=$&t_check
  meas tran vqb find v(qb) at=$&t_check
  meas tran vs find v(qs) at=$&t_check
  meas tran vsb find v(qsb) at=$&t_check
  if vq > half
    meas tran tq when v(q)=$&half rise=1 td=$&tc
  else
    meas tran tq when v(q)=$&half fall=1 td=$&tc
  end
  if vs > half
    meas tran ts when v(qs)=$&half rise=1 td=$&tc
  else
    meas tran ts when v(qs)=$&half fall=1 td=$&tc
  end
  let worst = max(worst, tq - tc)
  let worst_small = max(worst_small, ts - tc)
  let full_expected = 1 - ((k - 1) - 2 * floor((k - 1) / 2))
  let small_expected = 1 - full_expected
  if (vq > half) ne full_expected
    let ok = 0
  end
  if (vqb > half) eq full_expected
    let ok = 0
  end
  if (vs > half) ne small_expected
    let ok = 0
  end
  if (vsb > half) eq small_expected
    let ok = 0
  end
  let k = k + 1
end
let tco_ps = worst * 1e12
let tco_50mv_ps = worst_small * 1e12
let resolve_ok = ok
echo "tco_ps = $&tco_ps"
echo "tco_50mv_ps = $&tco_50mv_ps"
echo "resolve_ok = $&resolve_ok"

ac lin 1 1e9 1e9
let cin_pre = imag(-i(Vin_pre)) / (2 * pi * 1e9)
let cin_eval = imag(-i(Vin_eval)) / (2 * pi * 1e9)
let cin_ff = max(cin_pre, cin_eval) * 1e15
let cin_pre_ff = cin_pre * 1e15
let cin_eval_ff = cin_eval * 1e15
echo "cin_ff = $&cin_ff"
echo "cin_pre_ff = $&cin_pre_ff"
echo "cin_eval_ff = $&cin_eval_ff"
.endc
.end

sdl_code: the data section's delay at codes 0 and 255 on tap 0 and at code 0 on tap 1
.option num_threads=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vsdl vdd_sdl 0 {vdd}

* STROBE SOURCE
* 1 GHz behind an inverter, as the receiver drives the line
Vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rclk clk clk_r 100
XNdrv in clk_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdrv in clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP AND CODE
* Both set from the control block between runs; every data line on one source
Vsel sel0_src 0 0
Rsel sel0_src sel0 100
Vcode code_src 0 0
Rcode code_src code 100

* DELAY LINE
* Data section only, the edge and master sections parked with their lines low
Xsdl in sel0 0 0 sel0 0 0 vdd 0 0 outd oute mpd_r mpd_f vdd_sdl 0 code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdl

* LOADS
* A phase generator input and its route on each output, a logic flop on each detector output
XNld outd_b outd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPld outd_b outd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwd outd 0 20f
XNle oute_b oute 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPle oute_b oute vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwe oute 0 20f
XNlr mpd_r_b mpd_r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPlr mpd_r_b mpd_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNlf mpd_f_b mpd_f 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPlf mpd_f_b mpd_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set noaskquit
* The operating point at ff, -40 C and 1.89 V needs dynamic gmin stepping, which bypass
* defeats (model/decks.py)
option bypass=0
save v(vdd) v(in) v(outd)
let supply = @vdd[dc]

* RUNS
* Tap 0 at code 0, tap 0 at code 255, tap 1 at code 0. 12.5 ns holds the third pulse of the
* slowest, tap 0 at code 255 at ss_cold (5.3 ns at code 0 and 14 ps a code at most). A run's
* delay is the mean of its third rising and third falling edge, from the input to outd, which
* both rest high.
let delays = vector(3)
foreach index 0 1 2
  let level = 0
  if $index = 1
    let level = supply
  end
  alter vcode dc = $&level
  let level = 0
  if $index = 2
    let level = supply
  end
  alter vsel dc = $&level
  tran 10p 12.5n 0 10p
  let half = v(vdd)[0] / 2
  meas tran in_r when v(in)=$&half rise=3
  meas tran in_f when v(in)=$&half fall=3
  meas tran out_r when v(outd)=$&half rise=3
  meas tran out_f when v(outd)=$&half fall=3
  let const.delays[$index] = ((out_r - in_r) + (out_f - in_f)) / 2
  destroy all
end
setplot const
let delay_code0_ps = delays[0] * 1e12
let delay_code255_ps = delays[1] * 1e12
let fine_range_ps = (delays[1] - delays[0]) * 1e12
let fine_step_mean_ps = fine_range_ps / 255
let coarse_step_ps = (delays[2] - delays[0]) * 1e12
let fine_overlap_ps = fine_range_ps - coarse_step_ps
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code255_ps = $&delay_code255_ps"
echo "fine_range_ps = $&fine_range_ps"
echo "fine_step_mean_ps = $&fine_step_mean_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "fine_overlap_ps = $&fine_overlap_ps"
rusage all
.endc
.end

dq_line: the DQ delay line alone at its fixed code 64 and tap 0, rising and falling delays
.option num_threads=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vdq vdd_dq 0 {vdd}

* STROBE SOURCE
* 1 GHz into a copy of the DQ receiver's output inverter (rx_inverter in cells/rx.spice, a 2 um
* low-threshold NMOS and a 6.4 um PMOS), which drives the line's input and the receiver's route
* (route_rx_sdl, 20 fF) in the lane; in rests high and first falls where clk rises at 0.5 ns.
Vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rclk clk clk_r 100
XNdrv in clk_r 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdrv in clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
Cw_in in 0 20f

* CODE
* The lane's fixed code 64 (DQ_FINE in outdrift/lanedeck.py): lines 1 to 64 high from one
* source behind 100 ohm, standing in for the logic's line drivers, lines 65 to 255 low.
Vcode code_src 0 {vdd}
Rcode code_src code 100

* DQ LINE
* Tap 0 (every select line low), as in the lane; enabled.
Xdq in 0 0 0 vdd out vdd_dq 0 code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdl_dq

* LOAD
* The phase generator data copy's input (its split's 1/2 um inverter) and its route
* (route_sdl_pg, 20 fF), as in the lane.
XNld out_b out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPld out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_out out 0 20f

* RUN
* 11.5 ns holds the fifth rising output edge of the slowest corner: at code 64 the line is
* about 5.6 ns at ss_hot on the extraction (sdl_code: 5042 ps at code 0, 8.9 ps a code).
.control
set noaskquit
* The operating point at ff, -40 C and 1.89 V needs dynamic gmin stepping, which bypass
* defeats (model/decks.py)
option bypass=0
save v(vdd) v(in) v(out)
tran 10p 11.5n 0 10p
let half = v(vdd)[0] / 2
let vin = v(in)
let vout = v(out)

* MEASUREMENTS
* in and out both rest high and the line does not invert, so output edge k belongs to input
* edge k of the same direction while no edge is lost. Edges 3 to 5 of each direction are
* settled (the first edge after rest is a few ps off, doc/notes/sdl-first-edge.md). rise_ps and
* fall_ps are their mean delays, rise_fall_ps their difference, spread_ps the largest less the
* smallest delay of one direction. An edge lost or added moves a delay by half a period or
* more, which the checks below turn into an error.
let rise = vector(3)
let fall = vector(3)
let index = 0
foreach k 3 4 5
  meas tran delay trig vin val=$&half rise=$k targ vout val=$&half rise=$k
  let rise[index] = delay
  unlet delay
  meas tran delay trig vin val=$&half fall=$k targ vout val=$&half fall=$k
  let fall[index] = delay
  unlet delay
  let index = index + 1
end
let rise = rise * 1e12
let fall = fall * 1e12
let rise_ps = mean(rise)
let fall_ps = mean(fall)
let rise_fall_ps = rise_ps - fall_ps
let spread_ps = vecmax(rise) - vecmin(rise)
if vecmax(fall) - vecmin(fall) > spread_ps
  let spread_ps = vecmax(fall) - vecmin(fall)
end
if vecmin(rise) <= 0 or vecmin(fall) <= 0
  echo "error: an output edge comes before its input edge, so the line inverts or an edge was added"
end
if spread_ps > 250 or abs(rise_fall_ps) > 250
  echo "error: the delays of settled edges differ by a quarter period, so an edge was lost or added"
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_fall_ps = $&rise_fall_ps"
echo "spread_ps = $&spread_ps"
.endc
.end

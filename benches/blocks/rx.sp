rx receiver: delay, duty error, supply current and small-signal gain
.option num_threads=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_ac vdd_ac 0 {vdd}
Vref vref 0 {vddq/4}

* PAD PATTERN
* 0011010111001000 at 2 Gb/s, 100 ps edges, repeated every 8 ns
Vpat pattern 0 PWL(0 0 950p 0 1050p {vddq/2} 1950p {vddq/2} 2050p 0 2450p 0 2550p {vddq/2}
+ 2950p {vddq/2} 3050p 0 3450p 0 3550p {vddq/2} 4950p {vddq/2} 5050p 0 5950p 0 6050p {vddq/2}
+ 6450p {vddq/2} 6550p 0 8000p 0) r=0
Rsource pattern in 40

* RECEIVER UNDER TEST
Xrx in vref outp outn vdd 0 rx

* STROBE DELAY LINE INPUT AND ITS DUMMY
XLPN lp outp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNN ln outn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_outp outp 0 20f
Cw_outn outn 0 20f

* SMALL-SIGNAL COPY
* A second receiver, held at vref by its input, carries the ac stimulus on its own supply.
Vin_ac in_ac 0 dc {vddq/4} ac 1
Xrx_ac in_ac vref acp acn vdd_ac 0 rx
XAPN ap acp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAPP ap acp vdd_ac vdd_ac sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XANN an acn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XANP an acn vdd_ac vdd_ac sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_acp acp 0 20f
Cw_acn acn 0 20f

.control
tran 5p 17n
let half = v(vdd)[0]/2
let mid = v(vref)[0]
let rise_sum = 0
let fall_sum = 0
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
let skew_max = 0
let k = 2
while k <= 8
  meas tran dr trig v(in) val=$&mid rise=$&k targ v(outp) val=$&half rise=$&k
  meas tran df trig v(in) val=$&mid fall=$&k targ v(outp) val=$&half fall=$&k
  meas tran dn trig v(in) val=$&mid rise=$&k targ v(outn) val=$&half fall=$&k
  let rise_sum = rise_sum + dr
  let fall_sum = fall_sum + df
  let rise_max = max(rise_max, dr)
  let rise_min = min(rise_min, dr)
  let fall_max = max(fall_max, df)
  let fall_min = min(fall_min, df)
  let skew_max = max(skew_max, abs(dn - dr))
  let k = k + 1
end
let delay_rise_ps = rise_sum / 7 * 1e12
let delay_fall_ps = fall_sum / 7 * 1e12
let duty_error_ps = delay_rise_ps - delay_fall_ps
let pattern_jitter_ps = (max(rise_max, fall_max) - min(rise_min, fall_min)) * 1e12
let outn_skew_ps = skew_max * 1e12
meas tran idd avg i(Vdd) from=8n to=16n
let idd_ma = -idd * 1e3
let power_mw = idd_ma * v(vdd)[0]
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "pattern_jitter_ps = $&pattern_jitter_ps"
echo "outn_skew_ps = $&outn_skew_ps"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

* Gain to the converter output, the first high-gain node on the outp side, and between the
* two converter outputs.
ac dec 40 1e6 50e9
let gain = db(v(xrx_ac.xb))
let gain_diff = db(v(xrx_ac.xb) - v(xrx_ac.xa))
let gain_db = gain[0]
let gain_diff_db = gain_diff[0]
let edge3 = gain_db - 3
let edge3_diff = gain_diff_db - 3
meas ac f3 when gain=$&edge3 fall=1
meas ac f3_diff when gain_diff=$&edge3_diff fall=1
let f3db_ghz = f3 / 1e9
let f3db_diff_ghz = f3_diff / 1e9
echo "gain_db = $&gain_db"
echo "f3db_ghz = $&f3db_ghz"
echo "gain_diff_db = $&gain_diff_db"
echo "f3db_diff_ghz = $&f3db_diff_ghz"
.endc
.end

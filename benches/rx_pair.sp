DQ and DQS receivers side by side on one pad waveform: delay mismatch under the kit's mismatch
.option num_threads=1
.option klu
.include $ROOT/benches/lib/channel.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vref vref 0 0.14

* DRIVER INPUT
* 1011001110001011 at 2 Gb/s after four idle zeros: 5 rising and 5 falling pad edges;
* 40 ps edges behind 100 ohm, like the lane's bench sources
Vdin din_src 0 PWL(0p 0 2000p 0 2040p {vdd} 2500p {vdd} 2540p 0 3000p 0 3040p {vdd} 4000p {vdd}
+ 4040p 0 5000p 0 5040p {vdd} 6500p {vdd} 6540p 0 8000p 0 8040p {vdd} 8500p {vdd} 8540p 0 9000p 0
+ 9040p {vdd} 10000p {vdd} 10040p 0)
Rdin din_src din 100

* DRIVER, LINE, PADS AND TERMINATION
* One link; both receivers hang on its far pad, so their inputs are the same node.
Xdrv din pad_tx vddq vdd 0 txdrv
Xpadtx pad_tx pad
Xline pad_tx pad_rx line_dq
Xpadrx pad_rx pad
Xodt pad_rx 0 odt

* RECEIVERS
Xrx_dq pad_rx vref dq_p dq_n vdd 0 rx
Xrx_dqs pad_rx vref dqs_p dqs_n vdd 0 rx

* STROBE DELAY LINE INPUTS
XLDN dq_l dq_p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLDP dq_l dq_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cw_dq_p dq_p 0 20f
XLSN dqs_l dqs_p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLSP dqs_l dqs_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cw_dqs_p dqs_p 0 20f

* DUMMY LOADS ON THE COMPLEMENTARY OUTPUTS
XMDN dq_m dq_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP dq_m dq_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dq_n dq_n 0 20f
XMSN dqs_m dqs_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP dqs_m dqs_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dqs_n dqs_n 0 20f

.control
* MID-SWING
op
let vdd_v = v(vdd)
let half = vdd_v / 2
set vddv = "$&vdd_v"
set halfv = "$&half"
dc Vdin 0 $vddv $vddv
let mid = (v(pad_rx)[0] + v(pad_rx)[1]) / 2
alter @vref[dc] = $&mid

* EDGES
* Output crossing k of each receiver belongs to pad edge k; odd k rise.
tran 5p 12n 0 10p
let n = 10
let rsum = 0
let fsum = 0
let bad = 0
let k = 1
while k <= n
  meas tran ta when v(dq_p)=$halfv cross=$&k from=1n
  meas tran tb when v(dqs_p)=$halfv cross=$&k from=1n
  let d = tb - ta
  if abs(d) > 100p
    let bad = bad + 1
  end
  if k - 2 * floor(k / 2) = 1
    let rsum = rsum + d
  else
    let fsum = fsum + d
  end
  let k = k + 1
end
meas tran ta_last when v(dq_p)=$halfv cross=last
meas tran tb_last when v(dqs_p)=$halfv cross=last
if ta_last > ta | tb_last > tb
  let bad = bad + 1
end
if bad > 0
  echo "error: the two receivers' output edges do not pair"
end
let mismatch_rise_ps = rsum / (n / 2) * 1e12
let mismatch_fall_ps = fsum / (n / 2) * 1e12
let mismatch_ps = max(abs(mismatch_rise_ps), abs(mismatch_fall_ps))
echo "mismatch_rise_ps = $&mismatch_rise_ps"
echo "mismatch_fall_ps = $&mismatch_fall_ps"
echo "mismatch_ps = $&mismatch_ps"
.endc
.end

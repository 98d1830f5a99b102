rx receiver on the lane's pad waveform: delay, rise-fall difference, eye, gain, bandwidth, current
.option num_threads=1
.option klu
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/routes.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vrx vdd_rx 0 {vdd}
Vdd_ac vdd_ac 0 {vdd}
Vref vref 0 0.14

* DRIVER INPUT
* From 2 ns: 4 zeros, 136 bits of PRBS7 (x^7 + x^6 + 1, seed 0x7F, as in the lane), 4 zeros;
* 40 ps edges behind 100 ohm, like the lane's bench sources
Vdin din_src 0 PWL(0p 0 7000p 0 7040p {vdd} 7500p {vdd} 7540p 0 10000p 0 10040p {vdd}
+ 11000p {vdd} 11040p 0 13000p 0 13040p {vdd} 13500p {vdd} 13540p 0 14000p 0 14040p {vdd}
+ 14500p {vdd} 14540p 0 16000p 0 16040p {vdd} 18000p {vdd} 18040p 0 19000p 0 19040p {vdd}
+ 19500p {vdd} 19540p 0 21000p 0 21040p {vdd} 21500p {vdd} 21540p 0 22000p 0 22040p {vdd}
+ 23000p {vdd} 23040p 0 24000p 0 24040p {vdd} 25500p {vdd} 25540p 0 26000p 0 26040p {vdd}
+ 26500p {vdd} 26540p 0 27000p 0 27040p {vdd} 27500p {vdd} 27540p 0 28500p 0 28540p {vdd}
+ 31000p {vdd} 31040p 0 31500p 0 31540p {vdd} 32000p {vdd} 32040p 0 34000p 0 34040p {vdd}
+ 35500p {vdd} 35540p 0 37000p 0 37040p {vdd} 37500p {vdd} 37540p 0 38500p 0 38540p {vdd}
+ 39000p {vdd} 39040p 0 40000p 0 40040p {vdd} 41000p {vdd} 41040p 0 41500p 0 41540p {vdd}
+ 42500p {vdd} 42540p 0 43000p 0 43040p {vdd} 43500p {vdd} 43540p 0 44000p 0 44040p {vdd}
+ 45000p {vdd} 45040p 0 45500p 0 45540p {vdd} 47500p {vdd} 47540p 0 48000p 0 48040p {vdd}
+ 49000p {vdd} 49040p 0 50500p 0 50540p {vdd} 51500p {vdd} 51540p 0 52000p 0 52040p {vdd}
+ 52500p {vdd} 52540p 0 53500p 0 53540p {vdd} 54000p {vdd} 54040p 0 54500p 0 54540p {vdd}
+ 56000p {vdd} 56040p 0 56500p 0 56540p {vdd} 58000p {vdd} 58040p 0 59000p 0 59040p {vdd}
+ 60000p {vdd} 60040p 0 61000p 0 61040p {vdd} 61500p {vdd} 61540p 0 62000p 0 62040p {vdd}
+ 62500p {vdd} 62540p 0 63000p 0 63040p {vdd} 63500p {vdd} 63540p 0 64000p 0 64040p {vdd}
+ 67500p {vdd} 67540p 0 70500p 0 70540p {vdd} 71000p {vdd} 71040p 0)
Rdin din_src din 100

* DRIVER, LINE, PADS AND TERMINATION
Xdrv din pad_tx vddq vdd 0 txdrv
Xpadtx pad_tx pad
Xline pad_tx pad_rx line_dq
Xpadrx pad_rx pad
Xodt pad_rx 0 odt

* RECEIVER UNDER TEST
Xrx pad_rx vref outp outn vdd_rx 0 rx

* STROBE DELAY LINE INPUT
XLPN lp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLPP lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cw_outp outp 0 {route_rx_sdl}

* DUMMY LOAD ON OUTN
XLNN ln outn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_outn outn 0 {route_rx_sdl}

* SMALL-SIGNAL COPY
* A second receiver at its balance point, the ac stimulus on top of vref, on its own supply.
Vin_ac in_ac vref dc 0 ac 1
Xrx_ac in_ac vref acp acn vdd_ac 0 rx
XAPN ap acp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAPP ap acp vdd_ac vdd_ac sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cw_acp acp 0 {route_rx_sdl}
XANN an acn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XANP an acn vdd_ac vdd_ac sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_acn acn 0 {route_rx_sdl}

.control
* MID-SWING
* The pad levels of the terminated link at DC; vref goes to their middle, as in the lane.
op
let vdd_v = v(vdd)
let half = vdd_v / 2
set vddv = "$&vdd_v"
set halfv = "$&half"
dc Vdin 0 $vddv $vddv
let mid = (v(pad_rx)[0] + v(pad_rx)[1]) / 2
let vref_mv = mid * 1e3
let swing_mv = (v(pad_rx)[1] - v(pad_rx)[0]) * 1e3
alter @vref[dc] = $&mid
set midv = "$&mid"
echo "vref_mv = $&vref_mv"
echo "pad_swing_mv = $&swing_mv"

* PRBS RUN
* Pad crossing k of vref pairs with output crossing k of VDD/2. The eye width is one UI less
* the spread of the output crossings about the bit grid.
tran 5p 74n 0 10p
let ui = 500p
let n = 66
let rsum = 0
let fsum = 0
let rmax = 0
let rmin = 1
let fmax = 0
let fmin = 1
let omax = -1
let omin = 1
let pmax = -1
let pmin = 1
let bad = 0
let tp_old = 0
let tq_old = 0
let rising = 1
let k = 1
while k <= n
  meas tran tp when v(pad_rx)=$midv cross=$&k from=2n
  meas tran tq when v(outp)=$halfv cross=$&k from=2n
  if k = 1
    let tp0 = tp
    let tq0 = tq
  end
  let d = tq - tp
  if tp <= tp_old | tq <= tq_old | d <= 0 | d >= ui
    let bad = bad + 1
  end
  let tp_old = tp
  let tq_old = tq
  if rising = 1
    let rsum = rsum + d
    let rmax = max(rmax, d)
    let rmin = min(rmin, d)
  else
    let fsum = fsum + d
    let fmax = max(fmax, d)
    let fmin = min(fmin, d)
  end
  let rising = 1 - rising
  let po = tq - tq0 - ui * floor((tq - tq0) / ui + 0.5)
  let pp = tp - tp0 - ui * floor((tp - tp0) / ui + 0.5)
  let omax = max(omax, po)
  let omin = min(omin, po)
  let pmax = max(pmax, pp)
  let pmin = min(pmin, pp)
  let k = k + 1
end
* every crossing paired, none left over
meas tran tp_last when v(pad_rx)=$midv cross=last
meas tran tq_last when v(outp)=$halfv cross=last
if tp_last > tp | tq_last > tq
  let bad = bad + 1
end
if bad > 0
  echo "error: $&bad pad and output crossings do not pair"
end
meas tran irx avg i(Vrx) from=5n to=72n
let idd_ma = -irx * 1e3
let power_mw = idd_ma * $vddv
let delay_rise_ps = rsum / (n / 2) * 1e12
let delay_fall_ps = fsum / (n / 2) * 1e12
let rise_fall_ps = delay_rise_ps - delay_fall_ps
let delay_spread_ps = (max(rmax, fmax) - min(rmin, fmin)) * 1e12
let eye_width_ui = 1 - (omax - omin) / ui
let pad_eye_width_ui = 1 - (pmax - pmin) / ui
echo "edges = $&n"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_fall_ps = $&rise_fall_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "eye_width_ui = $&eye_width_ui"
echo "pad_eye_width_ui = $&pad_eye_width_ui"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

* GAIN AND BANDWIDTH
* From the pad to the two self-biased inverter outputs, the end of the linear chain, and to
* the preamplifier outputs, the first pole.
ac dec 40 1e6 50e9
let gain = db(v(xrx_ac.yp) - v(xrx_ac.yn))
let gain1 = db(v(xrx_ac.a2) - v(xrx_ac.a1))
let gain_db = gain[0]
let gain1_db = gain1[0]
let edge3 = gain_db - 3
let edge3_1 = gain1_db - 3
meas ac f3 when gain=$&edge3 fall=1
meas ac f3_1 when gain1=$&edge3_1 fall=1
let f3db_ghz = f3 / 1e9
let f3db_pair_ghz = f3_1 / 1e9
echo "gain_db = $&gain_db"
echo "f3db_ghz = $&f3db_ghz"
echo "gain_pre_db = $&gain1_db"
echo "f3db_pre_ghz = $&f3db_pair_ghz"
.endc
.end

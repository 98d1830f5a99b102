txdrv drive strength, edges, delays and supply current at 2 Gb/s
.option num_threads=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vdd_drv vdd_drv 0 {vdd}
Vddq_drv vddq_drv 0 {vddq}

* STIMULUS
* 1010 at 2 Gb/s, inverted at the source because the input stage inverts
Vpat pat 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
Rpat pat patin 100
XMPin din patin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNin din patin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_din din 0 5f

* DRIVER INTO PAD AND TERMINATION
Xdrv din pad vddq_drv vdd_drv 0 txdrv
Cpad pad 0 200f
Xodt pad 0 odt

* DC LEVELS
Rhigh_in vdd din_high 100
Xhigh din_high pad_high vddq vdd 0 txdrv
Rhigh_load pad_high 0 40
Rlow_in 0 din_low 100
Xlow din_low pad_low vddq vdd 0 txdrv
Rlow_load vddq pad_low 40
Xlevel din_high pad_level vddq vdd 0 txdrv
Xlevel_odt pad_level 0 odt

.control
op
let vhigh = v(pad_level)
let vddv = v(vdd)
let vddqv = v(vddq)
let r_pullup = (vddqv - v(pad_high))/(v(pad_high)/40)
let r_pulldown = v(pad_low)/((vddqv - v(pad_low))/40)
echo "r_pullup_ohm = $&r_pullup"
echo "r_pulldown_ohm = $&r_pulldown"
echo "v_high = $&vhigh"
let half = vddv/2
let padhalf = vhigh/2
let p20 = 0.2*vhigh
let p80 = 0.8*vhigh
set half = $&half
set padhalf = $&padhalf
set p20 = $&p20
set p80 = $&p80
set vhigh = $&vhigh
set vddv = $&vddv
set vddqv = $&vddqv

tran 5p 13n
meas tran t_rise trig v(pad) val=$p20 rise=5 targ v(pad) val=$p80 rise=5
meas tran t_fall trig v(pad) val=$p80 fall=5 targ v(pad) val=$p20 fall=5
meas tran d_rise trig v(din) val=$half rise=5 targ v(pad) val=$padhalf rise=5
meas tran d_fall trig v(din) val=$half fall=5 targ v(pad) val=$padhalf fall=5
meas tran pad_max max v(pad) from=3n to=13n
meas tran pad_min min v(pad) from=3n to=13n
meas tran i_vddq avg i(Vddq_drv) from=3n to=13n
meas tran i_vdd avg i(Vdd_drv) from=3n to=13n
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let delay_rise_ps = d_rise*1e12
let delay_fall_ps = d_fall*1e12
let skew_ps = (d_rise - d_fall)*1e12
let overshoot_mv = (pad_max - $vhigh)*1e3
let undershoot_mv = -pad_min*1e3
let ivddq_ma = -i_vddq*1e3
let ivdd_ma = -i_vdd*1e3
let power_mw = ivddq_ma*$vddqv + ivdd_ma*$vddv
echo "rise_20_80_ps = $&rise_ps"
echo "fall_80_20_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_skew_ps = $&skew_ps"
echo "overshoot_mv = $&overshoot_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "i_vddq_ma = $&ivddq_ma"
echo "i_vdd_ma = $&ivdd_ma"
echo "power_mw = $&power_mw"
.endc
.end

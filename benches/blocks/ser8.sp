ser8 bit order, clock-to-out per phase, latency and supply current
.option num_threads=1
.option klu

* SUPPLIES
Vdd_ser vdd_ser 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vddq_drv vddq_drv 0 {vddq}

* CLOCKS
* 40 ps edges behind 100 ohm, rising edges at 4k ns (ck250) and 2k ns plus the phase
Vck250 ck250_src 0 pulse(0 {vdd} 0 40p 40p 1.96n 4n)
Rck250 ck250_src ck250 100
Vckq0 ckq0_src 0 pulse(0 {vdd} 0 40p 40p 960p 2n)
Rckq0 ckq0_src ckq0 100
Vckq90 ckq90_src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
Rckq90 ckq90_src ckq90 100
Vckq180 ckq180_src 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
Rckq180 ckq180_src ckq180 100
Vckq270 ckq270_src 0 pulse(0 {vdd} 1.5n 40p 40p 960p 2n)
Rckq270 ckq270_src ckq270 100

* DATA
* bytes 0x96 0x3C 0xA5 0x5A 0xC3 0x69 0x0F 0xE1 0x2D, d0 is bit 0, launched 300 ps after ck250 rises
Vd0 d0_src 0 pwl(0 {0*vdd} 8.3n {0*vdd} 8.34n {1*vdd} 12.3n {1*vdd} 12.34n {0*vdd} 16.3n {0*vdd} 16.34n {1*vdd})
Rd0 d0_src d0 100
Vd1 d1_src 0 pwl(0 {1*vdd} 4.3n {1*vdd} 4.34n {0*vdd} 12.3n {0*vdd} 12.34n {1*vdd} 20.3n {1*vdd} 20.34n {0*vdd} 24.3n {0*vdd} 24.34n {1*vdd} 28.3n {1*vdd} 28.34n {0*vdd})
Rd1 d1_src d1 100
Vd2 d2_src 0 pwl(0 {1*vdd} 12.3n {1*vdd} 12.34n {0*vdd} 24.3n {0*vdd} 24.34n {1*vdd} 28.3n {1*vdd} 28.34n {0*vdd} 32.3n {0*vdd} 32.34n {1*vdd})
Rd2 d2_src d2 100
Vd3 d3_src 0 pwl(0 {0*vdd} 4.3n {0*vdd} 4.34n {1*vdd} 8.3n {1*vdd} 8.34n {0*vdd} 12.3n {0*vdd} 12.34n {1*vdd} 16.3n {1*vdd} 16.34n {0*vdd} 20.3n {0*vdd} 20.34n {1*vdd} 28.3n {1*vdd} 28.34n {0*vdd} 32.3n {0*vdd} 32.34n {1*vdd})
Rd3 d3_src d3 100
Vd4 d4_src 0 pwl(0 {1*vdd} 8.3n {1*vdd} 8.34n {0*vdd} 12.3n {0*vdd} 12.34n {1*vdd} 16.3n {1*vdd} 16.34n {0*vdd})
Rd4 d4_src d4 100
Vd5 d5_src 0 pwl(0 {0*vdd} 4.3n {0*vdd} 4.34n {1*vdd} 12.3n {1*vdd} 12.34n {0*vdd} 20.3n {0*vdd} 20.34n {1*vdd} 24.3n {1*vdd} 24.34n {0*vdd} 28.3n {0*vdd} 28.34n {1*vdd})
Rd5 d5_src d5 100
Vd6 d6_src 0 pwl(0 {0*vdd} 12.3n {0*vdd} 12.34n {1*vdd} 24.3n {1*vdd} 24.34n {0*vdd} 28.3n {0*vdd} 28.34n {1*vdd} 32.3n {1*vdd} 32.34n {0*vdd})
Rd6 d6_src d6 100
Vd7 d7_src 0 pwl(0 {1*vdd} 4.3n {1*vdd} 4.34n {0*vdd} 8.3n {0*vdd} 8.34n {1*vdd} 12.3n {1*vdd} 12.34n {0*vdd} 16.3n {0*vdd} 16.34n {1*vdd} 20.3n {1*vdd} 20.34n {0*vdd} 28.3n {0*vdd} 28.34n {1*vdd} 32.3n {1*vdd} 32.34n {0*vdd})
Rd7 d7_src d7 100

* SERIALISER, DRIVER AND LOAD
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ckq0 ckq90 ckq180 ckq270 dout vdd_ser 0 ser8
Cw_dout dout 0 10f
Xdrv dout pad vddq_drv vdd_drv 0 txdrv
Cpad pad 0 200f
Xodt pad 0 odt

.control
tran 5p 39.5n

let half = mean(v(vdd_ser))/2
let padhalf = mean(v(vddq_drv))/4
set half = $&half
set padhalf = $&padhalf

* CLOCK-TO-OUT PER PHASE
let tco_0_rise = -1
meas tran tco_0_rise trig v(ckq0) val=$half rise=1 td=7.8n targ v(dout) val=$half rise=1 td=7.8n
let tco_0_fall = -1
meas tran tco_0_fall trig v(ckq0) val=$half rise=1 td=9.8n targ v(dout) val=$half fall=1 td=9.8n
let tco_ck0_ps = (tco_0_rise + tco_0_fall)/2*1e12
let tco_ck0_rise_ps = tco_0_rise*1e12
let tco_ck0_fall_ps = tco_0_fall*1e12
let tco_90_rise = -1
meas tran tco_90_rise trig v(ckq90) val=$half rise=1 td=14.3n targ v(dout) val=$half rise=1 td=14.3n
let tco_90_fall = -1
meas tran tco_90_fall trig v(ckq90) val=$half rise=1 td=12.3n targ v(dout) val=$half fall=1 td=12.3n
let tco_ck90_ps = (tco_90_rise + tco_90_fall)/2*1e12
let tco_ck90_rise_ps = tco_90_rise*1e12
let tco_ck90_fall_ps = tco_90_fall*1e12
let tco_180_rise = -1
meas tran tco_180_rise trig v(ckq180) val=$half rise=1 td=10.8n targ v(dout) val=$half rise=1 td=10.8n
let tco_180_fall = -1
meas tran tco_180_fall trig v(ckq180) val=$half rise=1 td=6.8n targ v(dout) val=$half fall=1 td=6.8n
let tco_ck180_ps = (tco_180_rise + tco_180_fall)/2*1e12
let tco_ck180_rise_ps = tco_180_rise*1e12
let tco_ck180_fall_ps = tco_180_fall*1e12
let tco_270_rise = -1
meas tran tco_270_rise trig v(ckq270) val=$half rise=1 td=13.3n targ v(dout) val=$half rise=1 td=13.3n
let tco_270_fall = -1
meas tran tco_270_fall trig v(ckq270) val=$half rise=1 td=11.3n targ v(dout) val=$half fall=1 td=11.3n
let tco_ck270_ps = (tco_270_rise + tco_270_fall)/2*1e12
let tco_ck270_rise_ps = tco_270_rise*1e12
let tco_ck270_fall_ps = tco_270_fall*1e12
echo "tco_ck0_ps = $&tco_ck0_ps"
echo "tco_ck90_ps = $&tco_ck90_ps"
echo "tco_ck180_ps = $&tco_ck180_ps"
echo "tco_ck270_ps = $&tco_ck270_ps"
echo "tco_ck0_rise_ps = $&tco_ck0_rise_ps  tco_ck0_fall_ps = $&tco_ck0_fall_ps"
echo "tco_ck90_rise_ps = $&tco_ck90_rise_ps  tco_ck90_fall_ps = $&tco_ck90_fall_ps"
echo "tco_ck180_rise_ps = $&tco_ck180_rise_ps  tco_ck180_fall_ps = $&tco_ck180_fall_ps"
echo "tco_ck270_rise_ps = $&tco_ck270_rise_ps  tco_ck270_fall_ps = $&tco_ck270_fall_ps"
let tco_all = vector(4)
let tco_all[0] = tco_ck0_ps
let tco_all[1] = tco_ck90_ps
let tco_all[2] = tco_ck180_ps
let tco_all[3] = tco_ck270_ps
let tco_spread = vecmax(tco_all) - vecmin(tco_all)
echo "tco_spread_ps = $&tco_spread"

* LATENCY
* bit d0 of byte 0xA5, launched by the ck250 edge at 8 ns
meas tran ck_edge when v(ck250)=$half rise=1 td=7.8n
meas tran d0_start when v(dout)=$half rise=1 td=10.8n
meas tran d0_end when v(dout)=$half fall=1 td=11.3n
let latency_ps = ((d0_start + d0_end)/2 - ck_edge)*1e12
let d0_width_ps = (d0_end - d0_start)*1e12
echo "latency_ps = $&latency_ps"
echo "d0_width_ps = $&d0_width_ps"

* SUPPLY CURRENT
meas tran i_ser avg i(Vdd_ser) from=4n to=36n
meas tran i_drv avg i(Vdd_drv) from=4n to=36n
meas tran i_drvq avg i(Vddq_drv) from=4n to=36n
let i_vdd_ser_ma = -i_ser*1e3
let i_vdd_drv_ma = -i_drv*1e3
let i_vddq_drv_ma = -i_drvq*1e3
let p_vdd_path_mw = (i_vdd_ser_ma + i_vdd_drv_ma)*mean(v(vdd_ser))
echo "i_vdd_ser_ma = $&i_vdd_ser_ma"
echo "i_vdd_drv_ma = $&i_vdd_drv_ma"
echo "i_vddq_drv_ma = $&i_vddq_drv_ma"
echo "p_vdd_path_mw = $&p_vdd_path_mw"
* BIT ORDER
* dout is sampled at the measured centre of every bit from the second byte on,
* and the pad 150 ps later
let first_centre = d0_start - 4n + (d0_end - d0_start)/2
set first_centre = $&first_centre
linearize v(dout) v(pad)
compose expect values 0 0 1 1 1 1 0 0 1 0 1 0 0 1 0 1 0 1 0 1 1 0 1 0 1 1 0 0 0 0 1 1 1 0 0 1 0 1 1 0 1 1 1 1 0 0 0 0 1 0 0 0 0 1 1 1 1 0 1 1 0 1 0 0
let dout_wrong = 0
let pad_wrong = 0
let k = 0
while k < 64
  let index_dout = floor(($first_centre + k*500p)/5p + 0.5)
  let index_pad = index_dout + 30
  if (v(dout)[index_dout] > $half) <> expect[k]
    let dout_wrong = dout_wrong + 1
  end
  if (v(pad)[index_pad] > $padhalf) <> expect[k]
    let pad_wrong = pad_wrong + 1
  end
  let k = k + 1
end
echo "bits_checked = 64"
echo "bits_wrong_dout = $&dout_wrong"
echo "bits_wrong_pad = $&pad_wrong"

.endc
.end

odt termination resistance and pad capacitance
.option num_threads=1

* DC DRIVE AT MID-SWING
Vq vq 0 {vddq}
Rsource vq pad 40
Xodt pad 0 odt
Vsense padref 0 0

* AC CAPACITANCE AT 1 GHZ
Vac acin 0 dc 0 ac 1
Rac acin acpad 1m
Xodt_ac acpad 0 odt

.control
op
let r_odt = v(pad)/((v(vq)-v(pad))/40)
echo "r_odt_ohm = $&r_odt"
echo "v_pad_v = $&v(pad)"
ac lin 1 1e9 1e9
let y = -i(Vac)
let c_eff = imag(y)/(2*pi*1e9)*1e15
let g_eff = 1/real(y)
echo "c_pad_ff = $&c_eff"
echo "r_odt_ac_ohm = $&g_eff"
.endc
.end

.subckt rx in vref outp outn vdd vss

* BIAS
* The reference is (vdd - vsg) over a poly resistor, with no bias port.
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 uA
XRB bias vss sky130_fd_pr__res_generic_po w=1 l=180
Cw_bias bias vss 10f $ bias line to both converters

* INPUT CONVERTERS
* Two mirrored PMOS-input amplifiers take the pad and vref directly, one per output polarity,
* so the pad sees two equal gates and each output has its own high-gain node.
Xca vref in xa bias vdd vss rx_convert
Xcb in vref xb bias vdd vss rx_convert
Cw_in in vss 5f $ pad to both pairs
Cw_vref vref vss 5f

* OUTPUT BUFFERS
Xia1 xb yb vdd vss rx_inverter wn=3 wp=4
Xib1 xa ya vdd vss rx_inverter wn=3 wp=4
Xia2 yb outp vdd vss rx_inverter wn=3 wp=6
Xib2 ya outn vdd vss rx_inverter wn=3 wp=6

* EDGE ALIGNMENT
* Weak cross-coupled inverters pull the two buffers to cross together, which averages the
* unequal rising and falling edges of the mirror converters.
Xka ya yb vdd vss rx_inverter wn=0.6 wp=1.2
Xkb yb ya vdd vss rx_inverter wn=0.6 wp=1.2
Cw_xa xa vss 2f
Cw_xb xb vss 2f
Cw_y ya yb 1f $ routed as a pair
Cw_ya ya vss 2f
Cw_yb yb vss 2f
.ends rx

.subckt rx_convert gd go out bias vdd vss
* The standard-threshold pair at minimum length has the high threshold that keeps it saturated
* with its gates near ground and its drains at the mirror level.
XMT tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5x reference
XM1 mirror gd tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 out go tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tail tail vss 3f
Cw_mirror mirror vss 2f
.ends rx_convert

.subckt rx_inverter a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_inverter

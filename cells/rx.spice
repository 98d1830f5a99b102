.subckt rx in vref outp outn vdd vss

* BIAS
* The reference is (vdd - vsg) over a poly resistor, with no bias port.
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 uA
XRB bias vss sky130_fd_pr__res_generic_po w=1 l=180
Cw_bias bias vss 5f $ bias line to the tail

* INPUT PAIR
* The pad and vref see one pair, so the decision is differential from the first stage on.
XMT tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4x reference, 350 uA at tt
XM1 d1 in tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ standard threshold keeps it saturated with gates near ground
XM2 d2 vref tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Diode loads with a weaker cross-coupled pair: the differential load is 1/(gm3 - gm3x), about
* three times the common-mode one. The cross pair stays below half the diodes at every corner,
* so the stage has no hysteresis.
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3x d1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 0.7 of the diode
XM4x d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Cw_in in vss 5f $ pad to the pair
Cw_vref vref vss 5f
Cw_tail tail vss 3f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f

* CONVERTER
* Each output node sinks a copy of one side and sources a copy of the other, so both nodes
* carry equal currents exactly when the pad crosses vref, at every corner.
XN5 xp d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2x the diode current at balance
XN6 xn d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7 p2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8 p1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror, low-impedance node
XP8 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5 xp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP6 xn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_p1 p1 vss 2f
Cw_p2 p2 vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f

* SELF-BIASED INVERTERS
* The feedback resistor holds each converter node at its own inverter's threshold, so the
* current balance at the pad crossing is what flips the inverter, whatever the corner.
Xta xp yn vdd vss rx_inverter wn=2 wp=4
Xtb xn yp vdd vss rx_inverter wn=2 wp=4
XRfa yn xp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 9 kohm, swing at xp within a few hundred mV of threshold
XRfb yp xn vss sky130_fd_pr__res_high_po w=0.35 l=10
Cw_yp yp vss 2f
Cw_yn yn vss 2f

* EDGE ALIGNMENT
* Weak cross-coupled inverters make the two complementary paths cross together.
Xka yp yn vdd vss rx_inverter wn=0.42 wp=0.84
Xkb yn yp vdd vss rx_inverter wn=0.42 wp=0.84

* OUTPUT BUFFERS
* Two inverters at about equal fan-out after each self-biased one, so the P/N skew of one
* cancels in the other across corners. The first has a narrow NMOS; it balances the
* slower rise of the self-biased stage.
Xia yp za vdd vss rx_inverter wn=1.3 wp=3.2
Xib yn zb vdd vss rx_inverter wn=1.3 wp=3.2
Xoa za outp vdd vss rx_inverter wn=3 wp=6 $ drives the sdl input and 20 fF of wire
Xob zb outn vdd vss rx_inverter wn=3 wp=6
Xkc outp outn vdd vss rx_inverter wn=0.42 wp=0.84
Xkd outn outp vdd vss rx_inverter wn=0.42 wp=0.84
Cw_za za vss 1f
Cw_zb zb vss 1f
.ends rx

.subckt rx_inverter a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_inverter

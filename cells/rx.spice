.subckt rx in vref outp outn vdd vss

* BIAS
* The reference is (vdd - vsg) over a poly resistor, with no bias port.
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 32 uA, a small share of the supply current
XRB bias vss vss sky130_fd_pr__res_high_po w=1 l=83 $ about 27 kohm; high-resistance poly keeps it short
Cw_bias bias vss 5f $ bias line to both tails

* PREAMPLIFIER
* Poly loads carry almost none of the offset that diode loads would; the wide pair holds its
* own offset to about 2 mV per device.
XMT0 tail0 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 17.5x reference, about 510 uA at tt
XM01 a1 in tail0 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ standard threshold, saturated with gates near ground
XM02 a2 vref tail0 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XRa1 a1 vss vss sky130_fd_pr__res_high_po w=2 l=8 $ about 1.5 kohm: gain about 2.7 (8.7 dB at tt), outputs near 0.36 V
XRa2 a2 vss vss sky130_fd_pr__res_high_po w=2 l=8
Cw_in in vss 5f $ pad to the pair
Cw_vref vref vss 5f
Cw_tail0 tail0 vss 3f
Cw_a1 a1 vss 2f
Cw_a2 a2 vss 2f

* SECOND PAIR
* The preamplifier outputs sit low enough for a second PMOS pair. Its inputs are crossed, so
* d1 falls when the pad rises.
XMT tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15x reference, about 370 uA at tt
XM1 d1 a2 tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a quarter of the preamplifier pair, whose gain divides its offset
XM2 d2 a1 tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Diode loads with a weak cross-coupled pair (0.3 of the diode), at twice the minimum length so
* their offset stays small behind the preamplifier's gain.
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3x d1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.3 ad=0.348 as=0.348 pd=3.58 ps=3.58
XM4x d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.3 ad=0.348 as=0.348 pd=3.58 ps=3.58
Cw_tail tail vss 3f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f

* CONVERTER
* Each output node sinks a copy of one side and sources a copy of the other, so both nodes
* carry equal currents exactly when the pad crosses vref, at every corner. Minimum length keeps
* the d nodes fast; the copy ratio then moves with the corner (0.8 at tt, 0.5 at ss_cold), the
* same for all four copies.
XN5 xp d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 150 uA at tt
XN6 xn d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XN7 p2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XN8 p1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XP7 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 1:1 mirror; a smaller one slows the pull-up and skews the edges
XP8 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XP5 xp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XP6 xn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
Cw_p1 p1 vss 2f
Cw_p2 p2 vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f

* SELF-BIASED INVERTERS
* The feedback resistor holds each converter node at its own inverter's threshold, so the
* current balance at the pad crossing is what flips the inverter, whatever the corner.
Xta xp yn vdd vss rx_inverter wn=2 wp=4 $ its P/N ratio sets the rise-fall balance, about 15 ps per um of PMOS
Xtb xn yp vdd vss rx_inverter wn=2 wp=4
XRfa yn xp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, the converter node within a few hundred mV of threshold
XRfb yp xn vss sky130_fd_pr__res_high_po w=0.35 l=10
Cw_yp yp vss 2f
Cw_yn yn vss 2f

* OUTPUT BUFFERS
* Two inverters at about equal fan-out after each self-biased one, so the P/N skew of one
* cancels in the other across corners. The narrow NMOS of the first balances the slower rise
* of the self-biased stage. The two paths are not cross-coupled: keepers slowed ss_hot more
* than they evened ff_hot.
Xia yp za vdd vss rx_inverter wn=1.15 wp=3.2
Xib yn zb vdd vss rx_inverter wn=1.15 wp=3.2
Xoa za outp vdd vss rx_inverter wn=3 wp=6 $ drives the sdl input and 20 fF of wire
Xob zb outn vdd vss rx_inverter wn=3 wp=6
Cw_za za vss 1f
Cw_zb zb vss 1f
.ends rx

.subckt rx_inverter a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_inverter

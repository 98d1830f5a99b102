.subckt rx in vref outp outn vdd vss

* BIAS
* The reference is (vdd - vsg) over a poly resistor, with no bias port.
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 41 uA at tt, a small share of the supply current
XRB bias vss vss sky130_fd_pr__res_high_po w=1 l=60 $ about 20 kohm, about 41 uA at tt; 90 um (29 kohm) left the slow corners about 70% of the tt current, which slowed them and widened their mismatch in time
Cw_bias bias vss 5f $ bias line to both tails

* PREAMPLIFIER
* Poly loads carry almost none of the offset that diode loads would; the wide pair holds its
* own offset to about 1.5 mV per device. Its gain divides the offset of every later stage, and
* the pad's slow crossing of vref turns each mV left into 1.7 to 1.9 ps at the slow corners
* (1.4 ps at tt).
XMT0 tail0 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16x reference, about 660 uA at tt; 35 um took the pair near triode at ff, 105 C with R high (rise-fall -12 ps)
XM01 a1 in tail0 vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3 $ standard threshold, saturated with gates near ground; 96 um for matching, 128 um cost 11 to 12 ps more delay at ss
XM02 a2 vref tail0 vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
XRa1 a1 vss vss sky130_fd_pr__res_high_po w=2 l=8 $ about 1.5 kohm: gain about 3.2 (10.1 dB at tt), outputs near 0.50 V at tt and 0.38 V at ss_cold, where the second pair's headroom ends
XRa2 a2 vss vss sky130_fd_pr__res_high_po w=2 l=8
Cw_in in vss 5f $ pad to the pair
Cw_vref vref vss 5f
Cw_tail0 tail0 vss 3f
Cw_a1 a1 vss 2f
Cw_a2 a2 vss 2f

* SECOND PAIR
* The preamplifier outputs sit low enough for a second PMOS pair. Its inputs are crossed, so
* d1 falls when the pad rises. Plain diode loads: a cross-coupled pair on them let the off side
* sink towards ground on a long run and gave the next edge a pattern-dependent delay.
XMT tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12x the reference's width, about 330 uA at tt with 0.3 V across it
XM1 d1 a2 tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a sixth of the preamplifier pair; narrower widened the pair mismatch, 24/0.225 um loaded a1 and a2 and cost 40 ps at ss
XM2 d2 a1 tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the minimum length; standard threshold, whose mismatch is 0.6 of the low-threshold device's, and d1 near 0.95 V still leaves the second pair 0.55 V
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tail tail vss 3f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f

* CONVERTER
* Each output node sinks a copy of one side and sources a copy of the other, so both nodes
* carry equal currents exactly when the pad crosses vref, at every corner. The copies have the
* diodes' length, so the copy ratio is 1:1 at every corner and the converter's pull at a pad
* crossing keeps its ratio to the inverter that it drives.
XN5 xp d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of the diode, of its threshold type, about 160 uA at tt
XN6 xn d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7 p2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8 p1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 1:1 mirror; a half-size reference branch skewed the slow corners by 20 ps
XP8 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XP5 xp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XP6 xn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
Cw_p1 p1 vss 2f
Cw_p2 p2 vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f

* SELF-BIASED INVERTERS
* The feedback resistor holds each converter node at its own inverter's threshold, so the
* current balance at the pad crossing is what flips the inverter, whatever the corner. The
* low-threshold NMOS keeps the inverter in strong inversion at its threshold at ss_cold, where
* standard devices there carry about 1 uA and the stage slows most.
Xta xp yn vdd vss rx_inverter wn=2.5 wp=6.6 $ P/N ratio and size set with the keepers; larger sizes cut the stage delay
Xtb xn yp vdd vss rx_inverter wn=2.5 wp=6.6
XRfa yn xp vss sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5 kohm; 6 kohm took 9 ps more delay, 4 kohm slowed ss_cold
XRfb yp xn vss sky130_fd_pr__res_high_po w=0.35 l=5
* Weak cross-coupled keepers tie yp and yn together, so each single-ended node switches near
* their differential crossing; without them the rise-fall difference spread from +18 ps at
* ss_cold to -13 ps at ff_hot.
XMKNa yp yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 of the inverter's NMOS; stronger slows the stage, weaker spreads the corners
XMKPa yp yn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKNb yn yp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKPb yn yp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_yp yp vss 2f
Cw_yn yn vss 2f

* OUTPUT INVERTERS
* One inverter of the same device types after each self-biased one, so its threshold follows
* the self-biased stage's across corners. outp comes from the xp side: two inversions after xp.
Xoa yn outp vdd vss rx_inverter wn=2 wp=6.4 $ drives the sdl input and 20 fF of wire; its P/N ratio centres the rise-fall difference
Xob yp outn vdd vss rx_inverter wn=2 wp=6.4
.ends rx

* Inverter with a low-threshold NMOS and a standard PMOS
.subckt rx_inverter a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_inverter

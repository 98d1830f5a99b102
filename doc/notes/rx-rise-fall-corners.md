# Receiver rise-fall difference across corners

Deck `benches/blocks/rx.sp`, schematic, rise delay minus fall delay from the pad's VREF crossing to
the output's VDD/2 crossing. The receiver with a cross-coupled second-stage load gave +2.3, +4.3,
+7.1 and −9.6 ps at tt, ss_cold, ss_hot and ff_hot, and −25.1 ps at the crossed corner ff, 105 °C,
1.71 V (`x_ff_hot_low_vdd`), against 10 ps. With that load removed (design note "Receiver eye at
the slow corners: memory in the second stage") the ff corners went to −35 and −68 ps.

Cause: the differential crossings stay symmetric. With 1:1 converter copies (step 1 below) the
difference zb − za after the first output inverter crossed zero within 3 ps of the same delay for
rising and falling pad edges at ss_hot, ff_hot and ff, 105 °C, 1.71 V, while outp differed by up to
20 ps. The difference comes from single-ended nodes that do not sit on the next stage's switching
threshold, by amounts that move with the corner:

- The converter's copies were at minimum length against 0.3 µm diodes, so a copy carried 0.6 of its
  diode's current at ss_cold, 1.0 at tt and 1.4 at ff_hot (operating points at balance),
  and the converter overdrove the self-biased inverter hardest at ff.
- The converter's sinking copy and its sourcing mirror see different drain voltages at balance
  (the converter node against the diodes), so they differ by 10 to 16 µA; the 10 kΩ feedback
  resistor turns that into 0.10 to 0.15 V of offset of yp and yn, which the following inverter
  reads as an early edge one way and a late edge the other.
- The self-biased inverter of standard devices carried about 1 µA at its threshold at ss_cold,
  where the two thresholds add up to nearly the 1.71 V supply, so its gain and offset there
  differed from every other corner.

Fix, in steps on the same deck; figures at tt, ss_cold, ss_hot, ff_hot and ff, 105 °C, 1.71 V:

1. Converter copies at the diodes' 0.3 µm length, 1:1, so the ratio holds at every corner: +1.8,
   +4.8, +2.5, −4.9, −20.4 ps.
2. Weak cross-coupled keepers (0.42 and 0.84 µm) between yp and yn, so each single-ended node
   switches near the differential crossing: +10.8, +14.0, +12.4, +4.8, +0.3 ps.
3. Low-threshold NMOS in the self-biased inverters, so they stay in strong inversion at ss_cold:
   +11.6, +13.3, +11.6, +11.2, +10.4 ps, a spread of 3 ps, which the next inverter's P/N ratio
   then centres (−2.3 to −7.4 ps).
4. The middle output inverter removed for delay (design note "Receiver delay at the slow
   corners"), the output inverter with the self-biased inverter's device types so that its
   threshold follows: +5.5, +18.0, +7.6, −13.2, −4.5 ps without keepers; keepers of 1 and 2 µm
   close that to the present figures.

A half-size reference branch in the PMOS mirror (to save its current) moved the slow corners to
−22 ps against +7 ps at ff_hot and was dropped: the mirror stays 1:1.

The receiver of 77b8637 gave −0.2, +8.1, −0.7 and −7.2 ps at tt, ss_cold, ss_hot and ff_hot, and
−2.7 ps at ff, 105 °C, 1.71 V; at the other five crossed corners it gave +4.9, +6.8, −7.5, +7.0 and
+3.3 ps.

Open, on the receiver of 77b8637: in the DQ path deck (`python3 -m outdrift.path --corner ss_cold`, schematic) the receiver
adds +12.8 ps at ss_cold, over its 10 ps share, against +8.1 ps on its own deck; at ss_hot it adds
+3.1 ps. The receiver before that showed the same gap (+4.3 ps on `rx.sp`, +9.9 ps in the DQ path deck).
The two decks differ in the pad waveform (a bench source behind 40 Ω with 60 ps edges against the
lane's driver) and in the load (the sdl's input against a stand-in inverter), and which of the two
moves ss_cold has not been run apart. Moving the whole receiver by the 3 ps needed would take the
ff corners past −10 ps on `rx.sp`: the spread from ss_cold to ff, 105 °C, 1.89 V with R and C high
was 15.6 ps (15.3 ps on the present receiver), so the next step is to narrow it, not to move it.

The receiver was changed again for its matching at the slow corners (design note "Receiver pair
mismatch at the slow corners", `doc/notes/rx-mismatch-slow-corners.md`), which gives its present
figures.

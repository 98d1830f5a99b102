# Section enables of the strobe delay line

Each fine section's input inverter became a NAND2 of its tap and its enable, so that a disabled
section rests with its output low while its input gate still loads the tap.

The first sizing doubled both series NMOS to 1.56 µm, twice the inverter's, with the inverter's
2.62 µm PMOS, to keep the pull-down. In `benches/blocks/sdl.sp` at tt the falling edge then came
23 ps later than the rising one at code 0 (rise − fall, largest over the deck's eight codes,
24.2 ps against 1.28 ps before). The tap falls through the selector's last pass gate, whose 0.42 µm
NMOS does the work, and the wider tap-side NMOS of the data and master sections loads it by about
2 fF more each.

Fix: the tap-side NMOS stays near the inverter's, 0.84 µm against 0.78 µm, so the tap's load is
nearly as before, and the enable-side NMOS is 4.68 µm, so that the series pair pulls down almost
as the single NMOS did. The same deck at tt, all three sections enabled, gives 1.71 ps of
rise − fall, a span of 1365.6 ps (1365.6 ps before), a largest step of 5.87 ps (5.85 ps) and
18.41 mW at code 128 (18.33 mW). Run: `python3 -m outdrift.run_block benches/blocks/sdl.sp
--corner tt`, schematic, the detector of the first cut duplicated. With the two-flop detector
the same deck gives 1.19 ps at tt and 1.78 ps at ff_hot (0.8 ps before), spans of 1365.5 and
749.9 ps, and 18.52 and 20.19 mW at code 128. ss_cold and ss_hot were not rerun with this deck.

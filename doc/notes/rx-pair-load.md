# Receiver pair load and shared pad

Bench `rx_pair` loaded each receiver's true output with a 0.6/1.6 um inverter and 20 fF, a copy of
the sdl's input that no longer matched the cell, and paired the two receivers' edges and picked
the worst case in the deck's control block, which had no test.

Cause: the copy was written by hand and nothing tied it to the sdl. The sdl's only gate on its
input is the first inverter of the coarse chain, now 0.6/1.43 um (`cells/sdl_gen.py`), and the lane
puts the route table's receiver-to-sdl wire on that node.

Fix: each true output drives a copy of that inverter and `{route_rx_sdl}` from
`benches/lib/routes.spice`, and each complementary output the lane's 1/2 um inverter and the same
route. The sdl's own input stage would be the better load, but signoff gives a deck only the cell
files of the cells that it instantiates, and a subcircuit of the sdl's file alone was an unknown
subcircuit to ngspice. Instantiating the whole sdl twice in 50 samples costs far more than the
receivers. So the inverter stays a copy, and `tests/test_rxpair.py` holds its devices to the
gates on the input of `cells/sdl.spice` and its wire to the route. The copy's output is open.
Loading it with the sdl's second coarse inverter, tap buffer and 3 fF moved no sample by more than
0.05 ps.

The deck writes the pad, vref, both true outputs and vdd, and the bench's post script
`python3 -m outdrift.rxpair` pairs output edge k of each receiver with pad edge k. It fails on a
missing, extra or reversed edge, on an output edge before its pad edge or more than 1 ns after it,
and on a garbled table. It prints the DQS delay less the DQ delay, averaged over the 5 rising and
over the 5 falling pad edges, and the larger magnitude of the two. On the waveforms of the former
deck it gave the control block's figures within 0.002 ps at all 50 samples.

## Figures

Run: `signoff sim signoff/outdriftslice.toml rx_pair --corner tt`, schematic, 50 fixed-seed
mismatch samples at tt, both receivers on one pad node, 5 rising and 5 falling pad edges a sample.

| Deck | Rise (ps) | Fall (ps) | Worst (ps) | Sample | Samples over 25 ps |
|---|---|---|---|---|---|
| former load, 0.6/1.6 um and 20 fF | −21.38 | +14.71 | 21.38 | 26 | 0 |
| sdl input inverter and route | −21.38 | +14.72 | 21.38 | 26 | 0 |
| the same, fault `rx_pair_width` planted in a copy | +44.36 | −41.86 | 44.36 | 44 | 16 |

The load changed the worst sample by less than 0.01 ps, since the stale copy differed from the sdl's
input only by 0.17 um of PMOS width and the wire was already 20 fF.

## Shared pad

Both receivers hang on one pad node, which carries both receivers' input loads. The same deck was run
with a second driver, pad, line and ODT fed from the same driver input for the DQS receiver,
placed after the receivers in the netlist so that they draw the same mismatch. Each receiver's
delay from its own pad then gave 21.06 ps worst (sample 26) against 21.38 ps on the shared pad,
and no sample moved by more than 1.0 ps. The shared pad crossed vref 0.45 to 0.86 ps later. The
second link's own skew from its driver and ODT mismatch reached 4.2 ps and took the DQ-to-DQS
figure of that run to 22.04 ps. The shared pad costs about 0.3 ps at the worst sample.

The same two-pad deck with the second link placed before the receivers shifted every receiver's
draw. Each receiver's delay from its own pad then gave 29.25 ps worst (sample 45), 3 of 50 samples
over 25 ps, with a sigma of 12.2 ps on rising and 11.2 ps on falling edges against 10.6 and 9.1 ps
in the row's run. The row's 50 seeds meet 25 ps by 3.6 ps, and another draw of 50 does not.

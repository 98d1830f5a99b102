# Outdriftslice

Outdriftslice is the DQ read slice of a DRAM interface at 2.0 Gb/s per pin on SKY130, with
LPDDR4X-style ground-terminated low-swing signalling. One DQ bit and its strobe DQS arrive over a
40 Ω link terminated to ground. The slice recovers the bit with four data and four edge samplers at
quarter rate, and a bang-bang (Alexander) phase detector in the logic steers a strobe delay line so
that sampling stays centred while supply and temperature drift, without stopping traffic.

This release holds the lane with every block of the data path as transistors, the slice logic in
SystemVerilog, and the bit-by-bit model that joins them. The logic's quarter-rate Alexander
detector and loops train the strobe delay line on the model in Icarus through cocotb, and the
transistor lane at tt, ss_cold, ss_hot and ff_hot runs on the codes that the logic found there,
recovering a PRBS7 burst through pads and channel without error. The model carries the drift
cases (a −40 to 105 °C ramp over 1 ms and a 5% supply step with a 100 ns edge), the first burst
after 100 µs of idle and the margin to a 1e-12 error rate, each on block figures simulated at the
same corner. Every route between blocks carries its estimated wire load from one table
(`benches/lib/routes.spice`). The logic goes through the stock OpenROAD flow on sky130hd
(`flow/`, `make flow`, outside CI): it routes clean and meets hold, but misses setup at the slow
corner in three paths of the RTL (`doc/notes/flow-setup-paths.md`) and takes six times its CPU
line, so its rows stay in `signoff/pending`. The two delay lines are drawn (`layout/`), DRC and
LVS clean, and every bench that holds them simulates their extraction.

```
 tx_d ─► ser8 ─► txdrv ─► pad ═ DQ line ═ pad ─┬─ odt
 8 bits  8:1      N/N     200f  +70 ps   200f  └─ rx ─► sdl_dq (fixed code) ─► phgen DQ path ─► 8 samplers
                                                                                                  ▲ 4 data + 4 edge clocks
 10101010 ─► ser8 ─► txdrv ─► pad ═ DQS line ═ pad ─┬─ odt                                          │
                                                    └─ rx ─► sdl (data, edge, master) ─► phgen ─────┘─► rclk
 samplers ─► deser (two-step retime to rclk) ─► rd[7:0], re[7:0], rtog          sdl master ─► mpd_r, mpd_f
```

## Blocks

| Block | Function | Ports (besides vdd, vss) |
|---|---|---|
| ser8 | 8:1 CMOS serialiser, 2:1 at 250 MHz then 4:1 on quarter-rate clocks | d0..d7, ck250, ckq0, ckq90, ckq180, ckq270, dout |
| txdrv | pre-driver and N-over-N driver on VDDQ | din, pad, vddq |
| odt | 40 Ω to ground in res_generic_po | pad |
| rx | PMOS-input receiver against VREF, symmetric converter, complementary CMOS outputs | in, vref, outp, outn |
| sdl | coarse chain with 8 taps, two 3-bit tap selectors, data, edge and master fine sections of 255 switched cap_mim_m3_1 units each with an enable, and the master's two phase detector flops | in, seld0..2, sele0..2, en_d, en_e, en_m, outd, oute, mpd_r, mpd_f, fd1..fd255, fe1..fe255, fm1..fm255 |
| sdl_dq | the DQ path's delay line from the sdl's own sub-circuits: the coarse chain with 8 taps, one 3-bit tap selector and one fine section of 255 units with its enable, with gate dummies for the strobe line's second selector, master section input and detector input (812 MOSFETs) | in, sel0..2, en, out, f1..f255 |
| phgen | divide-by-two for data and edge taps, clock buffers, matched DQ path | ckd, cke, rst, dqin, ckd0..3, cke0..3, rclk, dq, dqb |
| sampler | StrongARM sampler with SR latch | inp, inn, clk, q, qb |
| deser | two-step retiming of the eight samples to rclk, with a toggle bit | s0..s7, ckd0, ckd1, cke3, rclk, rd0..7, re0..7, rtog |

The fine codes reach the sdl as thermometer lines, one a unit: line k high switches unit k in. The
logic decodes each 8-bit code to its 255 lines, so a code step switches exactly one unit. An off
unit is shorted by a PMOS on its own line, so its plate holds no charge over a quiet spell. A
section runs while its enable is high and rests with its output low while it is low. The master
section runs from the data tap; `mpd_r` takes the master on the rise of `outd` and `mpd_f` on its
fall, and `mpd_r` reads 0 and `mpd_f` reads 1 while the master lags less than one UI behind the
data section. `rtog` changes on every rclk rise that hands out new samples.

## Results

| Figure | Value | Corner | Source | Bits | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, codes trained by the logic on the model | 0 / 0 / 0 / 0 | tt / ss_cold / ss_hot / ff_hot | extraction | 128 compared at each | `.ci/run` on b49faed |
| eye height at the DQ receiver pad (row eye_height, at least 110 mV) | 172.9 / 164.6 mV | ss_cold / ss_hot | extraction | 128 | `.ci/run` on b49faed |
| eye width at the DQ receiver output (row eye_width, at least 0.55 UI) | 0.861 / 0.831 UI | ss_cold / ss_hot | extraction | 128 | `.ci/run` on b49faed |
| eye width at the samplers (dq − dqb) | 0.857 / 0.823 / 0.729 / 0.853 UI | tt / ss_cold / ss_hot / ff_hot | extraction | 128 | `.ci/run` on b49faed |
| energy, both supplies, every block of both paths | 20.74 pJ/bit (delay lines 12.54, receivers 3.60, drivers 2.40) | tt | extraction | 128 | `.ci/run` on b49faed |
| model against the lane, eye width at the receiver output | 4.4 / 5.9 / 10.7 / 0.5% | tt / ss_cold / ss_hot / ff_hot | model and extraction | 508 and 128 | `.ci/run` on b49faed |
| sampling point to the nearer eye edge through the ramps and supply steps (drift_margin) | 0.353 / 0.215 / 0.221 / 0.285 UI | tt / ss_cold / ss_hot / ff_hot | model | 62 500 words a ramp | `.ci/run` on b49faed |
| first burst after 100 µs idle, bit errors | 0 / 0 / 0 / 0 | tt / ss_cold / ss_hot / ff_hot | model | 256 a corner | `.ci/run` on b49faed |
| margin to a 1e-12 error rate, estimate with 2 ps rms clock jitter, 2 mV rms pad noise and the aperture (stretch row ber_margin, 0.25 UI) | 0.350 / 0.230 / 0.285 / 0.230 UI | tt / ss_cold / ss_hot / ff_hot | model | 1016 | `.ci/run` on b49faed |
| largest delay step of the strobe delay line (row delay_step, at most 15 ps) | 7.04 / 12.93 / 10.80 / 4.12 ps | tt / ss_cold / ss_hot / ff_hot | extraction | every code of the data and edge sections, both ends of the code at every tap, both edges | `.ci/run` on b49faed, bench `sdl_sweep` |
| delay range of the strobe delay line (row delay_range, at least 500 ps) | 1639 ps | ff_hot | extraction | as above | `.ci/run` on b49faed, bench `sdl_sweep` |
| the drawn line alone: data section's range less the coarse step (row fine_overlap of `signoff/sdl.toml`, at least −15 ps) | 1241 / 2334 / 2061 / 630 ps | tt / ss_cold / ss_hot / ff_hot | extraction | codes 0 and 255 at tap 0, code 0 at tap 1 | `.ci/run` on b49faed, bench `sdl_code` |
| strobe / DQ delay line drawn: size, area, DRC, LVS | 626.7 x 43.8 µm, 27 436 µm²; 589.3 x 35.9 µm, 21 172 µm²; zero DRC errors (KLayout and Magic), LVS matched | | layout | | `.ci/run` on b49faed, `signoff/sdl.toml` |
| master detector flip points, `mpd_r` / `mpd_f`, from one UI | -28.4 / -9.4, 5.9 / -1.6, 0.3 / -3.4, -19.7 / -5.5 ps | tt, ss_cold, ss_hot, ff_hot | extraction | 72 strobe periods, master sliding 2 ps a period | `.ci/run` on b49faed, bench `model` |
| DQ-to-DQS receiver delay mismatch, worst of 50 fixed-seed samples (row rx_mismatch, at most 25 ps) | 14.90 / 20.44 / 20.44 / 14.48 ps | tt / ss_cold / ss_hot / ff_hot | schematic | 10 edges a sample | `.ci/run` on b49faed, bench `rx_pair` |
| DQ line's delay less the strobe line's data section, equal tap and code | 2.10 ps worst | tt | extraction | settled edges of 15 ns at 1 GHz, 6 runs | `python3 -m outdrift.sdldq --netlist` on 69b676e, outside CI |
| logic bench cases passed, unknown outputs in reset | 36 cases, 0 failures, 0 unknown outputs | tt figures | RTL on the model | | `.ci/run` on b49faed |
| DQ line loss at 1 GHz, channel pulse against inverse FFT of S21 | 4.09 dB, 0.88% | none | channel model | | `.ci/run` on b49faed, bench `channel` |
| whole CI run, wall time and the benches' printed CPU (stock ngspice, five benches at once) | 57.2 min, 198 CPU min | all | | | `.ci/run` on b49faed |

Every corner's figures, and the rows that each one meets, are in [doc/datasheet.md](doc/datasheet.md).
A short transient run proves no low error rate, and ngspice's devices carry no noise in transient.
Rows that are not met stand in `signoff/pending` with their reason.

![Eyes at tt and ss_cold](doc/plots/eyes.png)

The strobe delay line as drawn, its left end: the taps block, the channel and the first stage
columns of the data, edge and master sections with their MIM units
([doc/plots/sdl_layout_full.png](doc/plots/sdl_layout_full.png) shows the whole line):

![The strobe delay line's left end](doc/plots/sdl_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits on the kit's devices (`sdl.spice` and `sdl_dq.spice` are written by `sdl_gen.py`) |
| `benches/` | the signoff decks (channel, `sdl_sweep`, `rx_pair`), the line models, the route table and the thermometer-line drivers in `lib/`, plain decks for each block in `blocks/`, and the cocotb logic bench with the reset test in `logic/` |
| `outdrift/` | the lane bench (`lanedeck.py` writes the decks, `lane.py` runs it), its measurements (PRBS compare, eye, energy), the training through the logic (`train.py`) and the logic bench (`logicbench.py`), the DQ path deck's measurements, the channel pulse check, the post scripts of the signoff decks (`sweep.py`, `rxpair.py`, `channel.py`), and the drivers that bisect the master detector's flip points (`mpd.py`) and deser's window (`deserwin.py`) |
| `model/` | the bit-by-bit model: block figures and their decks (`figures.py`, `decks.py`), the link (`link.py`), the loop arithmetic (`loop.py`), the drift, idle and error-rate cases (`cases.py`) and the `model` bench (`bench.py`) |
| `layout/` | the script that draws both delay lines on the kit's layers (`sdl_layout.py`, `make layout`) from its blocks: drawing primitives and transistor rows (`geometry.py`), the coarse chain and tap selectors (`taps.py`), one fine section (`fine.py`), the master detector (`detector.py`) |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd: configuration, constraints and run script (`make flow`, outside CI) |
| `rtl/` | the slice logic in SystemVerilog, one module a file, top `dqslice_logic`, with its gains and limits in `dqslice_params.svh` |
| `signoff/` | the sign-off configurations (`outdriftslice.toml`, kind models, the lane and its benches; `sdl.toml`, kind analog, the drawn delay lines), the locked limits, the pending list and the measured peak memory of each bench |
| `tests/` | pytest tests of the measurement code, the model and the logic (lint, reset and unit benches in `rtl/`), their cases in `cases/` (the logic bench's block figures, written by `make figures`), and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Use

Two commands do all the set-up and work:

```
make lane      # the main job: trains the logic on the model and runs the whole lane at tt
make test      # the tests that CI runs
```

Both build the project's Python environment in `build/venv` from `requirements.txt` when it is
missing. `make lane CORNER=ss_cold` runs another corner of the table in
`signoff/outdriftslice.limits.toml`, `make model` runs the model's cases at `CORNER`, `make
logic` runs the logic bench, `make figures` measures the logic bench's block figures again on the extracted delay lines (the committed ones are older, see `logic_figures` in `signoff/pending`), `make
blocks` runs every block deck at `CORNER`, `make dq-line` runs the DQ line against the strobe line's data section at the four corners, `make
crossed` runs each block's own deck at the crossed corners of `outdrift/corners.py`, and `make
detector` and `make deser-window` bisect the master detector's flip points and deser's window at
the four corners. `sdl_quiet.sp`, the first edge after idle, is one of the block decks. `make
layout` draws the delay lines into `build/gds/sdl.gds` and `build/gds/sdl_dq.gds` with KLayout's
Python module (from requirements.txt), `make layout-plot` draws their plots, and a block deck runs on their extraction with `python3 -m
outdrift.run_block DECK --netlist FILE`. The runs write into `build/`.

The project needs ngspice (with KLU), the SKY130 kit under `$PDK_ROOT`, Python 3, Icarus Verilog, Yosys
with `read_slang`, and `signoff`,
the project's sign-off tool. CI (`.ci/run`) installs the Python packages into `build/venv`, runs
`make test` and `make layout`, then runs `signoff run` on each configuration in `signoff/`, with as many benches at
once as memory holds by the measured peaks in `signoff/peaks` (a lane run holds about 4.3 GB on
CI's ngspice build). The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

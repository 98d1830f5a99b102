# Outdriftslice

Outdriftslice is the DQ read slice of a DRAM interface at 2.0 Gb/s per pin on SKY130, with
LPDDR4X-style ground-terminated low-swing signalling. One DQ bit and its strobe DQS arrive over a
40 Ω link terminated to ground. The slice recovers the bit with four data and four edge samplers at
quarter rate, and a bang-bang (Alexander) phase detector in the logic steers a strobe delay line so
that sampling stays centred while supply and temperature drift, without stopping traffic.

This release holds the lane with every block of the data path as transistors, clean at every
corner of the specification: a PRBS7 burst through pads and channel is recovered without error at
tt, ss_cold, ss_hot and ff_hot, with every route between blocks carrying its estimated wire load
from one table (`benches/lib/routes.spice`). The strobe delay line has its master section with two
detector flops, one on each edge of the data section's output, an enable on each fine section,
and a fine span that leaves the sweep a legal tap at every corner; deser has its toggle bit. The
codes are still placed by the bench from short block decks; the logic, the model, the delay line
layout and the tracking loop come later and are listed in `signoff/pending`.

```
 tx_d ─► ser8 ─► txdrv ─► pad ═ DQ line ═ pad ─┬─ odt
 8 bits  8:1      N/N     200f  +70 ps   200f  └─ rx ─► sdl (fixed code) ─► phgen DQ path ─► 8 samplers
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
| PRBS7 bit errors | 0 / 0 / 0 / 0 | tt / ss_cold / ss_hot / ff_hot | schematic | 128 compared at each | CI, bench `lane` |
| eye height at the DQ receiver pad | 172.3 / 164.8 mV | ss_cold / ss_hot | schematic | 128 | CI, bench `lane` |
| eye width at the DQ receiver output | 0.861 / 0.827 UI | ss_cold / ss_hot | schematic | 128 | CI, bench `lane` |
| eye width at the samplers (dq − dqb) | 0.876 / 0.857 / 0.838 / 0.895 UI | tt / ss_cold / ss_hot / ff_hot | schematic | 128 | CI, bench `lane` |
| energy, both supplies, every block of both paths | 18.71 pJ/bit | tt | schematic | 128 | CI, bench `lane` |
| largest delay step of the strobe delay line | 7.17 / 11.88 / 11.76 / 4.48 ps | tt / ss_cold / ss_hot / ff_hot | schematic | every code of the data and edge sections, both ends of the code at every tap, both edges | CI, bench `sdl_sweep` |
| smallest fine step of the strobe delay line | 4.37 / 8.29 / 7.15 / 2.09 ps | tt / ss_cold / ss_hot / ff_hot | schematic | as above | CI, bench `sdl_sweep` |
| delay range of the strobe delay line | 1781 ps | ff_hot | schematic | as above | CI, bench `sdl_sweep` |
| window of legal data codes over the largest coarse step | 1.85 (76.3 against 41.3 codes) | ff_hot, the tightest | schematic | as above | CI, bench `sdl_sweep` |
| master detector flip points, `mpd_r` / `mpd_f`, from one UI | −28.1 / +1.2, −40.8 / −10.5, −30.3 / +2.9, −21.9 / +7.5 ps | tt, ss_cold, ss_hot, ff_hot | schematic | 6 strobe periods a run | `python3 -m outdrift.mpd`, outside CI |
| DQ-to-DQS receiver delay mismatch, worst of 50 samples, both receivers on one pad node and loaded as in the lane | 21.4 ps | tt | schematic | 10 edges a sample | CI, bench `rx_pair` |
| first strobe edge after idle minus a settled edge, worst of four sections, from the rested operating point / after 1 µs | −3.45 / +0.69 ps, +2.84 / +2.04 ps | ss_cold, ss_hot | schematic | 20 edges a run | `benches/blocks/sdl_quiet.sp`, outside CI |
| DQ line loss at 1 GHz | 4.09 dB | none | channel model | | CI, bench `channel` |
| channel pulse against inverse FFT of S21 | 0.88% | none | channel model | | CI, bench `channel` |

Every corner's figures, and the rows that each one meets, are in [doc/datasheet.md](doc/datasheet.md).
A short transient run proves no low error rate, and ngspice's devices carry no noise in transient.
Rows that are not met stand in `signoff/pending` with their reason.

![Eyes at tt and ss_cold](doc/plots/eyes.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits on the kit's devices (`sdl.spice` is written by `sdl_gen.py`) |
| `benches/` | the signoff decks (channel, `sdl_sweep`, `rx_pair`), the line models, the route table and the thermometer-line drivers in `lib/`, and plain decks for each block in `blocks/` |
| `outdrift/` | the lane bench (`lanedeck.py` writes the decks, `blockmeas.py` places the codes, `lane.py` runs it), its measurements (PRBS compare, eye, energy), the DQ path deck's measurements, the channel pulse check, the post scripts of the signoff decks (`sweep.py`, `rxpair.py`, `channel.py`), and the drivers that bisect the master detector's flip points (`mpd.py`) and deser's window (`deserwin.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their cases in `cases/`, and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Use

Two commands do all the set-up and work:

```
make lane      # the main job: the whole lane at tt, printing errors, eye, energy and codes
make test      # the tests that CI runs
```

Both build the project's Python environment in `build/venv` from `requirements.txt` when it is
missing. `make lane CORNER=ss_cold` runs another corner of the table in
`signoff/outdriftslice.limits.toml`, `make blocks` runs every block deck at `CORNER`, `make
crossed` runs each block's own deck at the crossed corners of `outdrift/corners.py`, and `make
detector` and `make deser-window` bisect the master detector's flip points and deser's window at
the four corners. `sdl_quiet.sp`, the first edge after idle, is one of the block decks. The runs
write into `build/`.

The project needs ngspice (with KLU), the SKY130 kit under `$PDK_ROOT`, Python 3, and `signoff`,
the project's sign-off tool. CI (`.ci/run`) installs the Python packages into `build/venv`, runs
`make test`, then runs `signoff run` on each configuration in `signoff/`, with as many benches at
once as memory holds (a lane run takes about 5 GB). The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

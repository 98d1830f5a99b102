# Outdriftslice

Outdriftslice is the DQ read slice of a DRAM interface at 2.0 Gb/s per pin on SKY130, with
LPDDR4X-style ground-terminated low-swing signalling. One DQ bit and its strobe DQS arrive over a
40 Ω link terminated to ground. The slice recovers the bit with four data and four edge samplers at
quarter rate, and a bang-bang (Alexander) phase detector in the logic steers a strobe delay line so
that sampling stays centred while supply and temperature drift, without stopping traffic.

This release holds the first lane: every block of the data path as first-cut transistors, carrying
a PRBS7 burst through pads and channel at the typical corner. The logic, the model, the delay line
layout and the tracking loop come later and are listed in `signoff/pending`.

```
 tx_d ─► ser8 ─► txdrv ─► pad ═ DQ line ═ pad ─┬─ odt
 8 bits  8:1      N/N     200f  +70 ps   200f  └─ rx ─► sdl (fixed code) ─► phgen DQ path ─► 8 samplers
                                                                                                  ▲ 4 data + 4 edge clocks
 10101010 ─► ser8 ─► txdrv ─► pad ═ DQS line ═ pad ─┬─ odt                                          │
                                                    └─ rx ─► sdl (data, edge) ─► phgen dividers ────┘─► rclk
 samplers ─► deser (two-step retime to rclk) ─► rd[7:0], re[7:0]
```

## Results

| Figure | Value | Corner | Source | Bits | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | tt | schematic | 131 compared | CI, bench `lane` |
| PRBS7 bit errors | 3 / 1 / 0 | ss_cold / ss_hot / ff_hot | schematic | 131 / 133 / 131 compared | CI, bench `lane` |
| eye height at the DQ receiver pad | 182.1 mV | tt | schematic | 136 | CI, bench `lane` |
| eye width at the DQ receiver output | 0.853 UI | tt | schematic | 136 | CI, bench `lane` |
| energy, both supplies, every block of both paths | 10.74 pJ/bit | tt | schematic | 136 | CI, bench `lane` |
| DQ line loss at 1 GHz | 4.09 dB | none | channel model | | CI, bench `channel` |
| channel pulse against inverse FFT of S21 | 0.88% | none | channel model | | CI, bench `channel` |

The slow-corner errors come from the DQ path stretching ones there. Every corner's figures, and the
rows that each one meets, are in [doc/datasheet.md](doc/datasheet.md). A short transient run proves
no low error rate, and ngspice's devices carry no noise in transient. Rows that are not met stand in
`signoff/pending` with their reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits on the kit's devices (`sdl.spice` is written by `sdl_gen.py`) |
| `benches/` | the channel deck, the line models in `lib/`, and a plain deck for each block in `blocks/` |
| `outdrift/` | the lane bench, its measurements (PRBS compare, eye, energy), the channel pulse check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | datasheet, design review, design notes and plots |

## Use

Two commands do all the set-up and work:

```
make lane      # the main job: the whole lane at tt, printing errors, eye, energy and codes
make test      # the tests that CI runs
```

`make lane CORNER=ss_cold` runs another corner of the table in `signoff/outdriftslice.limits.toml`,
and `make blocks` runs every block deck at `CORNER`. The runs write into `build/`.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. CI (`.ci/run`) installs the Python packages into its own
environment, runs `make test`, then runs `signoff run` on each configuration in `signoff/`. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

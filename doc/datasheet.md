# Outdriftslice datasheet

Outdriftslice receives one DQ bit and its strobe DQS at 2.0 Gb/s (UI = 500 ps) over a 40 Ω link
terminated to ground. The transmit half (serialiser and N-over-N driver) stands in for the DRAM and
is part of every lane run. On the receive side, identical receivers and identical strobe delay lines
(sdl) carry DQ and DQS, so that common drift cancels. The DQS line's data and edge taps clock a
divide-by-two phase generator, whose four data and four edge clocks drive eight StrongARM samplers.
A two-step deserialiser retimes their outputs to rclk (250 MHz).

Every figure here comes from schematic simulation in ngspice on the SKY130 kit's device models.
Nothing is extracted yet, and no figure comes from a model.

## Lane

Run: bench `lane` of `signoff run signoff/outdriftslice.toml` in `.ci/run` on a fresh clone, which
calls `python3 -m outdrift.lane` at each corner; `make lane` runs the same script at tt. Source:
schematic, every block of the data path as transistors. One burst carries an eight-edge preamble with DQ low, 136 PRBS7 bits and an eight-edge postamble; the bits
compared are those read from the deserialiser after its pipeline has filled. The strobe codes were
placed by the bench from a 40-bit training burst at each corner (see below), not by the logic, which
is not built yet.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| bit errors | 0 | 3 | 1 | 0 |  |
| bits compared | 131 | 131 | 133 | 131 |  |
| eye height at the DQ receiver pad | 182.1 | 172.4 | 164.8 | 186.2 | mV |
| eye width at the DQ receiver output | 0.853 | 0.673 | 0.816 | 0.763 | UI |
| energy | 10.74 | 9.33 | 9.52 | 12.82 | pJ/bit |
| VREF (measured mid-swing) | 142 | 135 | 128 | 144 | mV |
| delay per fine code, measured by the bench | 4.73 | 8.25 | 7.96 | 2.77 | ps |
| strobe data fine code (tap 0) | 99 | 113 | 112 | 78 |  |
| strobe edge fine code (tap 0) | 152 | 143 | 143 | 169 |  |
| DQ line fine code (tap 0) | 128 | 128 | 128 | 128 |  |
| UIs simulated in the lane run | 184 | 184 | 184 | 184 |  |
| CPU seconds per simulated UI | 8.05 | 6.97 | 6.69 | 7.74 | s |
| bench wall time (measurements, training, lane) | 2002 | 1755 | 1693 | 1964 | s |

| Row | Limit | Status |
|---|---|---|
| prbs_tt, prbs_tt_bits | 0 errors in at least 127 bits at tt | met: 0 in 131 |
| prbs | 0 errors at every corner | not met: 3 at ss_cold, 1 at ss_hot, listed in `signoff/pending` |
| prbs_bits | at least 127 bits at every corner | met |
| eye_height | at least 110 mV at ss_cold and ss_hot, extracted lane | 172.4 and 164.8 mV on the schematic; the sdl is not drawn yet |
| eye_width | at least 0.55 UI at ss_cold and ss_hot, extracted lane | 0.673 and 0.816 UI on the schematic; the sdl is not drawn yet |
| energy | at most 30 pJ/bit at tt | met: 10.74 pJ/bit |

At ss_cold the failing bits are lone zeros after runs of ones, and at ss_hot a lone one after a run
of zeros. The DQ path stretches ones at the slow corners (see `doc/notes/ss-cold-duty.md`).

![Eye at tt](plots/eye_tt.png)

The eyes above are folded from the tt run over the 136 data bits (`doc/plots/plot_eye.py`).

The eye height is the inner opening at the DQ receiver pad at the best phase, with the sent bits.
The eye width is the range of sampling phases at the DQ receiver output (threshold VDD/2) over which
every bit is on its right side. Energy is the integral of the power drawn from the IP's 1.8 V and
0.6 V supplies over the 136 data bits, divided by 136. It counts both serialisers, both drivers with their
termination, both receivers, both delay lines, the phase generator, the samplers and the
deserialiser, and excludes the bench sources and the channel.

A transient simulation proves no low error rate, and ngspice's devices carry no noise in transient.
The bit count is what was compared.

### Placing the codes

The bench measures, at the corner:

1. the DC pad levels of the terminated link, whose middle is VREF (scaled with VDDQ);
2. the delay per fine code, from one sdl at tap 0 with its data section at code 0 and its edge
   section at code 255, driven by pulses whose edges lie 6 ns apart so that every output edge
   pairs with its own input edge after the off units' floating plates have settled;
3. a training burst with the strobe at the DQ line's own code, from which the circular mean of the
   dq − dqb zero crossings at the samplers and of the data and edge clock edges give the code shifts
   that put the data clocks half a UI from the crossings and the edge clocks on them.

## Channel

Run: `signoff sim signoff/outdriftslice.toml channel --corner tt`. The channel is a fixed board
model, so it has no process corner.

| Figure | Value | Limit |
|---|---|---|
| DQ line insertion loss at 1 GHz, matched, pads excluded | 4.09 dB | 4.0 to 4.2 dB |
| transient pulse against the inverse FFT of S21, peak error | 0.88% | at most 5% |

Each line is a 25-section RLGC ladder (250 ps) with skin-effect and dielectric branches, followed by
an ideal T line for the bulk delay (250 ps for DQS, 320 ps for DQ, so DQ is 70 ps longer). Z0 is
40 Ω at high frequency and about 48 − 8j Ω at 1 GHz. Each end has 200 fF of pad and ESD.

![DQ line loss](plots/channel_loss.png)

## Blocks

Each figure below comes from the block's own deck, `python3 -m outdrift.run_block
benches/blocks/NAME.sp --corner CORNER`, on the schematic. These decks are first-cut checks and
are not signoff rows.

### Transmit

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| txdrv pull-up / pull-down (Ω) | 40.1 / 40.7 | 44.2 / 39.6 | 55.6 / 58.6 | 42.1 / 47.1 | 30 to 65 |
| txdrv rise − fall delay (ps) | 1.3 | 11.1 | 10.5 | −11.0 | about 10 |
| odt resistance (Ω) | 40.0 | 43.5 | 49.6 | 37.5 | 36 to 50 |
| ser8 clock-to-out, spread over phases (ps) | 0.09 | 0.12 | 0.09 | 0.13 | 10 |
| ser8 latency, ck250 to the middle of d0 (ps) | 3452 | 3506 | 3510 | 3423 | |

### Receive

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| rx delay rise / fall (ps) | 191 / 197 | 228 / 251 | 256 / 264 | 184 / 174 | under 300 |
| rx gain, differential, and bandwidth (dB, GHz) | 18.3, 2.35 | 21.4, 1.62 | 19.2, 1.50 | 13.3, 3.78 | 20 dB, 1.4 GHz at ss |
| sdl fine step mean / max (ps) | 4.75 / 5.11 | 8.20 / 8.69 | 7.89 / 8.82 | 2.80 / 3.07 | at most 15 |
| sdl fine span (ps) | 1212 | 2090 | 2012 | 715 | about 750 at ff_hot |
| sdl range (ps) | 2352 | 3778 | 3672 | 1550 | at least 500 at ff_hot |
| sdl rise − fall, largest (ps) | 6.7 | 65.1 | 39.2 | 8.2 | 10 |
| phgen quadrature error (ps) | 2.8 | 3.5 | 5.7 | 3.8 | under 10 |
| phgen ckd to ckd0 / dqin to dq (ps) | 319 / 363 | 406 / 461 | 424 / 469 | 267 / 310 | |
| phgen change of those for 5% lower VDD (ps) | 30.8 / 33.0 | 57.9 / 60.0 | 43.0 / 42.7 | 19.0 / 20.6 | tracking |
| sampler clock-to-q, 50 mV input (ps) | 236 | 299 | 312 | 205 | within 1 ns |
| deser read-back of 64 bits | pass | pass | pass | pass | |

The phgen figures at ss_cold, ss_hot and ff_hot were taken before the data copy got its own output
stage (`phgen_dqout`, see `doc/notes/phgen-dq-enable.md`); the tt deck was run again after that
change and gave 319 and 364 ps for the ckd to ckd0 and dqin to dq delays, against 319 and 363 ps
before.

The sdl step and range rows bind only through the sdl_sweep bench, which steps every code and is
not built yet; the figures above come from codes 0, 1, 2, 127, 128, 129, 254 and 255.

## Known weaknesses

- The sdl turns up to 65 ps of rise-fall difference into DQS duty error at ss_cold (tap buffer and
  pass gates with a weak PMOS), and the rx up to 23 ps. The data clocks' quadrature then depends
  on the corner.
- The NMOS-input sampler does not resolve 50 mV below about 0.7 V of common mode at ss_cold. The
  lane's samplers see full-swing dq and dqb, so the lane does not rely on it.
- The lane makes 3 errors at ss_cold and 1 at ss_hot (row prbs, pending), because the DQ path
  stretches ones at the slow corners. At every corner the codes are placed by the bench, not yet by
  the logic trained on the model.

## Run times

`.ci/run` took 2009 s of wall time as a whole on 8 cores, with the four lane corners run side by
side by signoff. One lane corner takes 28 to 34 minutes of one core when all four run together: the block
measurements and the training burst take about 8 minutes, the 92 ns lane run the rest, at 6.7 to
8 CPU seconds per simulated UI with about 3200 MOSFETs and 1000 MIM units.

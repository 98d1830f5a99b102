.subckt txdrv din pad vddq vdd vss
* PULL-UP GATE DRIVE
XMPup1 upb din vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNup1 upb din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPup2 upgate upb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ fan-out about 3 into the pull-up gate
XMNup2 upgate upb vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=2 ad=0.551 as=1.102 pd=4.38 ps=8.76

* PULL-DOWN GATE DRIVE
* One more inversion than the pull-up side, with smaller stages, so that both
* gates cross mid-rail together and the pad rise and fall delays match.
XMPdn1 dnb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNdn1 dnb din vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPdn2 dnm dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMNdn2 dnm dnb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMPdn3 dngate dnm vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16
XMNdn3 dngate dnm vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56

* OUTPUT STAGE
XMpullup vddq upgate pad vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.1625 pd=36.32 ps=45.4 $ 40 ohm at pad = vddq/2
XMpulldown pad dngate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 40 ohm at pad = vddq/2

* WIRES
Cw_upgate upgate vss 4f $ gate strap across the output fingers
Cw_dngate dngate vss 4f
Cw_pad pad vss 10f $ output bus to the pad
.ends txdrv

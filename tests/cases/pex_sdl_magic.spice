* sdl, extracted by Magic
.global vdd vss
* A known-answer flat extraction for outdrift.pexreduce, written by hand in the form that
* signoff extract writes: two inverters, a detector clock net and two pairs of large nets.
* At the reduction's default thresholds (0.1 fF, 2% of both nets' totals):
*   in-n1 0.06 fF is under 0.1 fF (and 2.9% of in's 2.06 fF): grounded onto in and n1;
*   n1-outd 0.09 + 0.06 fF merge to 0.15 fF, over 0.1 fF and 13% of outd's 1.15 fF: kept;
*   n1-xmpd_r_ckl 0.02 fF is on a detector flop's clock: kept;
*   xa1-xa2 0.75 fF is 1.48% of both nets' 50.75 fF: grounded;
*   xb1-xb2 1.5 fF is 2.91% of both nets' 51.5 fF: kept.
.subckt sdl in outd mpd_r vdd vss
X0 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 outd n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 outd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 in n1 0.06f
C1 n1 outd 0.09e-15
C2 n1 vss 10f
C3 outd vss 1f
C4 in vss 2e-15
C5 n1 vss 5f
C6 n1 vdd 4f
C7 n1 xmpd_r_ckl 0.02f
C8 xmpd_r_ckl vss 6f
C9 vdd vss 100f
C10 outd n1 0.06f
C11 xa1 xa2 0.75f
C12 xa1 vss 50f
C13 xa2 vss 50f
C14 xb1 xb2 1.5f
C15 vss xb1 50f
C16 xb2 vss 50f
.ends sdl

* BOARD LINES
* Z0 = 40 ohm is sqrt(L/C) at high frequency. The skin-effect inductance raises the line to about
* 48-8j ohm at 1 GHz.

.subckt line_dq a b
Xloss a mid channel_ladder
T1 mid 0 b 0 z0=40 td=320p rel=10 $ 70 ps longer than line_dqs
.ends line_dq

.subckt line_dqs a b
Xloss a mid channel_ladder
T1 mid 0 b 0 z0=40 td=250p rel=10
.ends line_dqs

* PAD AND ESD
.subckt pad p
Cpad p 0 200f
.ends pad

* LOSSY LADDER
* Sections of 10 ps keep the ladder smooth far beyond 3 GHz.
.subckt channel_ladder a b
X1 a n1 channel_section
X2 n1 n2 channel_section
X3 n2 n3 channel_section
X4 n3 n4 channel_section
X5 n4 n5 channel_section
X6 n5 n6 channel_section
X7 n6 n7 channel_section
X8 n7 n8 channel_section
X9 n8 n9 channel_section
X10 n9 n10 channel_section
X11 n10 n11 channel_section
X12 n11 n12 channel_section
X13 n12 n13 channel_section
X14 n13 n14 channel_section
X15 n14 n15 channel_section
X16 n15 n16 channel_section
X17 n16 n17 channel_section
X18 n17 n18 channel_section
X19 n18 n19 channel_section
X20 n19 n20 channel_section
X21 n20 n21 channel_section
X22 n21 n22 channel_section
X23 n22 n23 channel_section
X24 n23 n24 channel_section
X25 n24 b channel_section
.ends channel_ladder

* One T section: half the series impedance on each side of the shunt admittance.
.subckt channel_section a b
Xin a m channel_series
Xshunt m channel_shunt
Xout m b channel_series
.ends channel_section

* Series half section. The R-L pairs have corners from 10 MHz to 40 GHz, spaced by 5.25, and
* make R rise as sqrt(f) above about 10 MHz (4 ohm at DC and 41 ohm at 1 GHz for the ladder).
.subckt channel_series a b
Rdc a n0 0.08
Lext n0 n1 200p
R1 n1 n2 0.0606
L1 n1 n2 965p
R2 n2 n3 0.108
L2 n2 n3 326p
R3 n3 n4 0.333
L3 n3 n4 192p
R4 n4 n5 0.718
L4 n4 n5 78.8p
R5 n5 n6 1.66
L5 n5 n6 34.8p
R6 n6 b 4.48
L6 n6 b 17.8p
.ends channel_series

* Shunt admittance. The R-C arms have corners from 100 MHz to 30 GHz, spaced by 6.7, and make
* G rise in proportion to f (loss tangent 0.05).
.subckt channel_shunt a
C0 a 0 250f
R1 a d1 83.6k
C1 d1 0 19.0f
R2 a d2 16.0k
C2 d2 0 14.8f
R3 a d3 2.41k
C3 d3 0 14.7f
R4 a d4 276
C4 d4 0 19.2f
.ends channel_shunt

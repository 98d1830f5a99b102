# Receiver input pair and preamplifier

A low-threshold PMOS input pair gave 0.4 dB of gain. With its gates near 0.15 V, the pair could hold
its drains only about 0.5 V up, and its current per unit width was low. A standard-threshold pair
(threshold about 0.8 V) lets the drains sit about 0.6 V above the gates, which fixed the gain.

A resistor-loaded preamplifier in front of the converters had a time constant of about 100 ps, so
the delay was over 380 ps. The pad and VREF now drive two mirrored PMOS-input amplifiers directly,
which brought the delay at tt to about 190 ps.

The mirror amplifiers rise about 60 ps slower than they fall. Weak cross-coupled inverters between
the two middle nodes and an NMOS-heavy first inverter brought the rise-fall difference at tt to
6 ps. It is still 23 ps at ss_cold and 11 ps at ff_hot (benches/blocks/rx.sp), above the 10 ps
target.

On the lane's pad waveform the mirror amplifiers gave far more distortion than this deck showed, and
the receiver was rebuilt around one pair (design note "Receiver pulse-width distortion on the pad
waveform").

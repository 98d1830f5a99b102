# Serialiser 4:1 stage

The first 4:1 stage put four clocked inverters (three-device stacks) on one node. It gave 230 to
290 ps clock-to-out, 90 ps between rise and fall and 30 ps between phases, from the weak series PMOS
stack, charge sharing and late-settling streams. NAND3 window gates merged by mirrored NAND2 and
NOR2 gates brought the spread between phases to 0.1 ps and rise-fall to within 7 ps.

The stream registers took about 255 ps from clock to output through two buffer inverters and two
internal clock inverters, which left about 250 ps before their window. They are now clocked from the
inverted opposite phase with one internal clock inverter.

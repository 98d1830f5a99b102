.subckt odt pad vss
* TERMINATION RESISTOR
* Two parallel poly strips of 16 um width, each split in two halves so the body
* capacitance can sit at the midpoint. A strip head is one row of 47 poly contacts
* (152 ohm each) with its li strap and mcon row, about 3.5 ohm. The kit model has no
* head term for this device, so each half carries one head through its r parameter,
* scaled by the kit's head corner factor sw_poly_head_res.
XRa1 pad mida sky130_fd_pr__res_generic_po w=16 l=12.075 r={3.5*sw_poly_head_res} $ 40 ohm per strip pair
XRa2 mida vss sky130_fd_pr__res_generic_po w=16 l=12.075 r={3.5*sw_poly_head_res}
XRb1 pad midb sky130_fd_pr__res_generic_po w=16 l=12.075 r={3.5*sw_poly_head_res}
XRb2 midb vss sky130_fd_pr__res_generic_po w=16 l=12.075 r={3.5*sw_poly_head_res}

* POLY BODY CAPACITANCE
* About 45 fF of poly-to-substrate capacitance per strip, a quarter at the pad end and
* half at the midpoint, which matches the input admittance of the distributed strip.
Cbody_pad pad vss 22f
Cbody_mida mida vss 22f
Cbody_midb midb vss 22f
.ends odt

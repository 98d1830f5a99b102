# Slips met while drawing the delay lines

Each slip below was found by signoff's DRC, LVS or extraction (`signoff run --only drc,lvs` and
`signoff extract` on a scratch analog configuration of a test row or of one block, then on the
whole line), and fixed in the script that draws it.

| Slip | Cause | Fix |
|---|---|---|
| nsdm.1 and psdm.1 between neighbouring transistors | each device drew its own implant, 0.125 um past its diffusion, and columns 1.0 um apart left 0.02 um between implants against 0.38 | implants drawn as one band across each row (`Row`) |
| li.3 between a contact's li and the next column's | `mcon` drew a 0.33 um square of li around a 0.17 um contact | li 0.17 wide with 0.08 past the contact lengthwise (li.5) |
| a gate's met1 pad shorted to its own drain strap | the gate contact sits 0.215 um from the drain column, and two 0.29 um met1 pads overlap | gate access on li to the diffusion's left edge and a met1 pad there; columns at least 1.1 um apart |
| npc.2 between a transmission gate's two gate contacts | pads 0.6 um apart left 0.23 um between their npc against 0.27 | the PMOS gate track 0.7 um above the NMOS one |
| diff/tap.3 between the tallest PMOS and the n tap | 0.25 um against 0.27 | the vdd rail 0.45 um above the PMOS band |
| MIM units 2.12 um apart | capm.11 keeps a capm 1.34 um from any met3 not its own plate, so the plates of neighbouring units count as unrelated | units at 2.8 um pitch in a 2 x 2 block above each stage column, with every plate's via2 0.22 um clear of its capm (capm.8) |
| met3.6 at the taps block's right vdd strap | the assembly put its met4 riser at the block's top, where that strap (which stops at the selector rows) has no metal, leaving a lone 0.38 um pad | risers land on each strap at its pin |
| met2.2 and met3.2 at the DQ line's output | the detector input dummy sat 0.41 um above the section's output, too short a jog for two via2 pads | the dummy placed level with the output, joined by a straight met2 wire |
| the DQ line 10 to 14 ps later than the strobe line's data section at tt (`python3 -m outdrift.sdldq --netlist`, first layout) | in sdl the data tap's met3 track couples 2.27 fF to the edge tap's track beside it, which switches with it while both selectors sit on one tap; in sdl_dq the data tap's neighbours were static, so the same coupling loaded it in full | the dummy selector's output brought out of the taps block and run beside the DQ line's data tap over the same span as the edge tap in sdl (2.24 fF) |
| unused pass tracks changed the nodes' wire | a section with no code lines passing had 0.5 fF less on every node than the data section with eight | unused pass positions hold met2 tracks tied to vss, so every section's nodes cross the same metal |

The fault `layout_unit_plate_open` (tests/faults/) plants a slip of the same kind: the via2 of
the lower units' plates left out in one stage column, which LVS catches.

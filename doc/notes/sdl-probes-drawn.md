# Probes into the drawn delay lines

Magic's extraction of sdl and sdl_dq is one flat subcircuit. A net n of the schematic's
instance xfine_data becomes xfine_data_n, and the devices are renumbered, so a deck or a script
that names `xsdl.xfine_data.n5` or cuts the netlist by its subcircuits finds nothing on the
extracted cell. Nets of the cell's own level (outm, tb0, tap_data) keep their names.

- Plain decks (sdl_sweep.sp) need no change. signoff renames `v(xsdl.xfine_data.n5)` to
  `v(xsdl.xfine_data_n5)` for a cell it simulates from its layout, and this holds for a wrapped
  instance line and for a name built in a control loop (`v(xsdl.xfine_data.$node)`). A pilot run
  of the sweep deck on a flattened copy of the schematic gave a schedule margin of 177 ps at tt.
  The pilot tables then name their columns in the flat form, which `outdrift/sweep.py` reads.
- The lane and the model benches write their own decks, so `outdrift/drawn.py` reads the form of
  each delay line from `$SIGNOFF_NETLIST` (the line "* sdl, extracted by Magic" before a flat
  subcircuit) and gives the inner names in that form. The model's cuts of the sdl (the parked
  sections, the detector flops, the output stage) select the extracted cell's devices by their
  nets.
- Both benches stop when a cell that the models configuration draws (a `layout` or `netlist`
  key on its `[[cell]]`) comes as its schematic, and when an undrawn cell comes flat. A plain
  run outside signoff builds the schematic, so it stops too once the cells are drawn.
  `signoff sim ... --schematic` then stops these two benches as well.
- The block decks in benches/blocks run through `outdrift/run_block.py`, which takes an
  extraction with `--netlist FILE` and renames their probes for it the same way.

A flattened copy of the schematics (flat nets named as Magic's, no wire added) gave the model
bench at tt all 110 of its figures equal to the schematic's, the detector flip points and the
parked sections' cuts included.

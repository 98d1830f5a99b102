# The model's parked sections on the drawn line

The model bench cuts the two sections it does not measure down to their input NAND2 and first
stage, and on Magic's extraction it finds them by their nets and checks that six transistors
remain. On the first extraction of the drawn line the model bench stopped at tt ("the parked
xfine_edge keeps 9 transistors of the extracted sdl, not its input gate and first stage (6)",
`signoff sim signoff/outdriftslice.toml model --corner tt` after the layout keys were added).

Cause: the layout draws the NAND2's 4.68 um enable NMOS as four fingers of 1.17 um, which the
extraction lists as four transistors; LVS merges them, the cut's count did not.

Fix: the cut counts transistors by their model, gate, bulk and unordered drain and source
(`model.decks.parallel_key`), so parallel fingers count once, as LVS counts them
(`tests/test_model_decks.py`). The model bench then ran at tt on the extraction.

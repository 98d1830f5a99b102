# Runs side by side in one folder read an empty .spiceinit

In one `signoff sim` of the lane at ss_hot the mid-swing deck's log said "No compatibility mode
selected!" while every other log of the run folder said "hs a". Its pad high level came out
0.2570 V instead of 0.2564 V, VREF moved by 0.3 mV, the logic trained every code one higher, and
the lane's eye and energy moved with them (design review, V14).

Cause: the lane and model benches run the sdl, detector and phase generator decks in two threads
beside the link and DQ path decks, all in one run folder, and each run wrote the folder's
`.spiceinit` again just before it started ngspice. Writing a file truncates it first, so an
ngspice that started in that moment read an empty file and ran without `ngbehavior=hsa`, on the
same netlist, without any error.

Fix: `outdrift.spice.write_spiceinit` writes `.spiceinit` only when it differs from what the runs
need, and then into a new file that replaces the old one at once, so a reader sees the whole old
file or the whole new one. Every run of the project's drivers (`spice.run`, `path`, `mpd`,
`run_block`, `deserwin`) and every signoff deck's post script checks its log for "Compatibility
modes selected" with both `hs` and `a`, and a run without them fails.

Check: eight tiny runs started at once in one folder, ten times over, with the old write: a run
without the mode in 3 of 20 such rounds; with the new one in none. Two runs at once never showed
it in 80 rounds, so the test holds eight at once as well, and a reader polling the file while it
is rewritten 2000 times never sees it empty.

# Logic bench: override released 40 codes off centre

The first override case ramped the data code 40 codes up and released the override there. At tt
40 codes is about 0.47 UI, so the bang-bang loop settled on the neighbouring bit's eye and the
bit offset from training no longer matched. Every later case of the same simulation (supply step,
temperature ramp, master drift) then read 768 to 2400 wrong words. The logic did what it should.

Fix: the case ramps the code back to its start with a second override before it releases the
loop, and then checks three bursts by position.

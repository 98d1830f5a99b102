# Rise-fall difference of the strobe delay line

The first cut's rise-fall delay difference was 65 ps at ss_cold and 39 ps at ss_hot. Traced
node by node at tap 0 (delay from the input's rising edge minus that from its falling edge, per
stage), three causes stood out.

- The tap buffer, one inverter, read the coarse chain's slow edge. The chain's own cells cancel
  their threshold skew in pairs, but the tap buffer had no partner: its switching threshold lies
  off mid-supply by a corner-dependent amount, and with a slow input edge that gave −19 ps at
  ss_cold and +2 ps at tt, or +19 ps at tt with a wider PMOS. No single P/N ratio serves both.
  Fix: each tap buffer is two equal inverters with equal loads, like a chain cell (a MIM
  capacitor on the inner node stands in for the pass gates on the output), and the pre-driver of
  the output was removed to keep the number of inversions even.
- At the slow corners with most units on, the fine nodes do not settle within half a period, and
  any rise-fall imbalance of the stage grows along the chain: with a 1.5/4.5 stage the chain
  alone added about +20 ps at code 255 against −2 ps at code 0 (ss_cold and ss_hot alike).
  Fix: a 1.5/6 stage, whose pull-up balances its pull-down at the slow corners; at tt and ff_hot
  the nodes settle and the ratio matters little.
- The output inverter and the fine input buffer set the remaining offset; the input buffer's
  pull-down shifts every corner alike and was used to centre the spread.

- After the tap buffer change, each coarse cell gave −7 to −8 ps at ss_cold, so tap 7 was
  about 50 ps worse than tap 0 (77 ps on the master at code 255). The MIM capacitor on each
  cell's inner node still stood in for the old, larger tap buffer, so the first inverter of the
  cell carried about 2 fF more than the second. Fix: the capacitor is 1.58 µm, not 1.8 µm.

At tap 0 the block deck gives 4 to 12 ps at ss_cold (the largest at code 254) and −6 to −9 ps
at ff_hot over codes 0, 1, 2, 127, 128, 129, 254 and 255.

# Model: VDDQ moved nothing

The model scaled VDDQ with VDD in its environment but kept the corner's pad crossings and
receiver delays, so the 5% step of both supplies was a VDD step alone: the driver's swing, VREF
and the receiver's input levels never moved. The temperature ramp left the link alone too.

Fix: the deck `model_link_drift` runs the link of `model_link` (both drivers, lines, pads, ODT
and receivers with their loads) at the corner and at each drift point in one ngspice session.
VDDQ steps with VDD by the corner's ratio and VREF stays the corner's share of VDDQ, as the lane
bench sets it; the driver inputs follow the supply of the moment. Each drift point gives the
shift from the corner of the DQ and DQS pad crossings (rising and falling apart, mean over the
edges of a 32-bit PRBS7 and the strobe), of the receiver's delay and of the pad levels. The model
blends these like the other drift figures and adds them to the receiver-output crossings of both
lanes, so a common shift cancels and the rise-fall difference does not. The step cases print the
shift they apply at the step's last supply (`step_down_pad_shift_ps` and the like).

At tt the low point (1.71 V, 0.57 V) moves the DQ pad's rising crossings 16 ps later and its
falling ones 5 ps later, the receiver 18 and 10 ps; DQS moves within 1.2 ps of DQ. At ff_hot
the -40 C point moves the DQ pad's rising crossings 24 ps earlier and its falling ones 7.5 ps
later (the pad's high level rises 39 mV while VREF stays), which narrows the eye: drift_margin
at ff_hot fell from 0.346 to 0.262 UI, on the temperature ramp up.

The deck is kept short (52 UI a run, 20 ps step ceiling). On the stock ngspice build it cost
10.4 s at ss_cold (two drift points) and 20.7 s at tt (three) against 309 and 299 s for the
bench's whole ngspice; its first form (78 UI, 10 ps ceiling) cost 26.6 s at tt on the fast build
alone and was cut.

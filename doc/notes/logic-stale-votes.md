# Master and edge votes on a stopped strobe

The gearbox opened a four-cycle count window for each word with transitions and counted it down
whether bytes came or not. The last words of a short burst therefore voted on the detector flops
after the strobe had stopped, when they hold their last state, and the master took up to three
steps on that one state. The edge code then followed the master into the idle.

Fix: the window closes on the first cycle without a byte, and a cycle counts only while the
FIFO's synchronised write pointer moves. That pointer passes the same two flops as the
detectors, so a counted vote was taken while rclk still ran. The edge code is now the data code
plus an offset. Every move of the data code (tracking, the sweep, HOME and overrides) carries the
edge code in the same word, and only the offset, which follows half of master minus data, waits
for counted words. The offset waits a word when the data code moves its way, so the edge code
still moves one line a word.

The logic bench's `short_bursts_ramp_ss_cold` case (3-word bursts, 60-word gaps, the ramp at
145 °C/ms from −40 °C) keeps the master on its zone, 71 to 72, with the edge offset 4.6 ps at most
off half a UI. `override_in_idle` ramps the data code 40 codes in idle with edge minus data
unchanged word by word.

# Driver rise later than fall

The N-over-N pull-up is a source follower, so its gate must rise well past mid-rail before the pad
crosses, and the pad rose 34 ps later than it fell. The pre-driver stages are now skewed toward the
pad's rising edge, which gives 1.3 ps at tt. The skew is still about 11 ps at ss_cold, ss_hot and
ff_hot (benches/blocks/txdrv.sp), because the pre-driver is balanced at tt only.

# Loop bias sink out of compliance

The first loop took the feedback from the drain of M8 straight to the feed gate. The feed gate sits near VDDA less 1.2 V, while M8 needs its drain below S less its overdrive. At ff_hot the drain was 0.3 V too high and M8 went into triode, and at ss_cold the cascoded IB sink on that node had only 0.36 V.

Fix: M8's drain (node y) now drives the feed gate through a PMOS source follower, which shifts it up by one VSG, and the IB sink on y is two stacked unit pairs without a cascode. The loop bench (benches/blocks/loop.sp) showed y between 0.36 V (ss_cold) and 1.72 V (ff_hot) with M8 saturated.

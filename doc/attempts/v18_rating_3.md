# v18_rating, attempt 3 (kept)

Change: drain dummies, a-node precharge at l=0.15, 15 x 15 um filter caps, a 0.1 pF tail cap, keepers at l=0.15, a wider clock buffer and 10 fF on q and qb.

Figure: max_v18_v 2.0038 V at ff_hot on the comparator bench (1.8236 V at tt, 1.6498 V at ss_cold), decision time 4.03 / 4.86 / 7.15 ns. On the start-up bench, with zw_sar's own output cell clocking the latch and the core extracted, 2.025 V at ff_hot.

Runs: `signoff sim benches/blocks/blocks.toml comparator --corner CORNER`, schematic; the start-up bench in the whole sign-off run (`make test`). The figure starts at VDDL, which equals the limit at ff_hot, so any overshoot of the latch's inner nodes at a clock edge misses it.

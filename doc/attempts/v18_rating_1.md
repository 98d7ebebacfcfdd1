# v18_rating, attempt 1

Change: drain dummies on the latch's input pair, a-node precharge devices at l=0.15, input filter caps of 17 x 17 um.

Figure: max_v18_v 2.0349 V at ff_hot (1.8769 V at tt, 1.6939 V at ss_cold); decision time 4.31 / 5.16 / 7.71 ns.

Run: `signoff sim benches/blocks/blocks.toml comparator --corner CORNER`, schematic. The failure note Latch overshoot has the cause and the other attempts.

# v18_rating, attempt 2

Change: as attempt 1, with a 0.2 pF tail cap, set devices at w=0.42, 15 fF on q and 10 fF on qb.

Figure: max_v18_v 2.0024 V at ff_hot (1.8309 V at tt, 1.6513 V at ss_cold); decision time 5.03 / 5.95 / 8.79 ns, 16 to 21 % slower, so the change was dropped.

Run: `signoff sim benches/blocks/blocks.toml comparator --corner CORNER`, schematic. The failure note Latch overshoot has the cause and the other attempts.

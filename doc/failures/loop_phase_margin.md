# Loop phase margin at ff_hot

With a plain capacitor on y the loop's phase margin, read from a broken-loop AC run, was 40 degrees at ff_hot with -20 uA injected.

Fix: a 4 kOhm res_high_po in series with the 2 pF MIM capacitor on y puts a zero near the crossover. The broken-loop run then gave at least 64 degrees at tt, ss_cold and ff_hot over the loop's range. A capacitor on S, tried for bandwidth, took the margin down to 18 degrees and was removed.

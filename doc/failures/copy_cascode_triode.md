# M12 copies starved by their cascode

The M12 copies were first cascoded from the bias line vcn. At 22 uA the cascode left a copy only 0.37 V, so it read 5 % low at the edge of the range, and the transfer came out 11 % low at the four full-scale points.

Fix: a replica line vcc (one M12-sized diode under a cascode-sized diode at half a unit) gates the copy cascodes, so each copy sits near the VDS of its M12.

# Bias cell that never left the zero-current state

Every bench started from ngspice's operating point, where the bias cell sits at its working state, so no run showed that zw_bias could not get there by itself. The power-up bench ramps VDDA, VDDL and the IBIAS reference from 0 V, with IBIAS delivered through a PMOS mirror on VDDA as a real source would, and no initial condition. Before the fix, at tt with a 2 us ramp, vcn stayed at 0.30 V, the IBIAS pin at VDDA, vbp at 3.08 V and vcp at 2.99 V, no branch conducted, the search ended at code 0 with SATURATED, and the four full-scale outputs read -33 to -38 nA: an error of 100 % of full scale against 10 %.

Cause: the NMOS cascode line vcn is made by xpc0 and xpc1, whose gates are vbp and vcp, while vbp and vcp come from NMOS branches whose cascodes, xnp1 and xnc1, are gated by vcn, and the IBIAS diode's own cascode xnr1 is gated by vcn too. With vcn low every branch is off, the IBIAS pin among them, and nothing leaves that state. The pin then rises to VDDA, because its source cannot push it higher.

Fix: a start-up path in zw_bias. xsu0 (W 1, L 20 on vbn) pulls node su low while the pin sits at VDDA, and xsu2 (a PMOS of W 1, L 20 gated by su) then feeds vcn from VDDA. Once the cell runs, xsu1 (a quarter-width copy of the PMOS unit on vbp) lifts su to VDDA and turns xsu2 off. The bias lines at the operating point are unchanged to 0.1 mV at tt, ss_cold and ff_hot (benches/blocks/biasop.sp, with and without the path), and the path costs the trickle of xsu0, 0.20 to 0.23 uA from VDDA. On its own bench (benches/blocks/biasup.sp) the cell reaches its operating point from ramps of 2 us and 50 us at the three corners, vcn crossing 0.9 V 1.5 to 1.6 us into the fast ramp and 18 to 25 us into the slow one.

# Trim DAC sink line slow after power-up

Once the bias ran, the trim DAC's sink line nb was charged by one 40 nA PMOS unit into the gates of its 66 NMOS half units (W 1, L 20), and needed about 75 us to settle. The zero-input output with RST_N still low moved by 1.3 uA over that time, so a calibration started soon after power-up trimmed against a sink that was still growing.

Fix: eight PMOS units (320 nA) now feed sixteen NMOS diode units, the same 20 nA a half unit, with the series diode that lifts the feed's drain eight times as wide. On the DAC's own bench the weights, the sink and the half-LSB cell are unchanged to within 0.4 nA at the three corners, and the DAC draws 0.28 uA more. At tt the zero-input output then settles within 10 nA of its final value 8.2 us after a 2 us ramp ends.

# avg_power, attempt 3

Change: attempts 1 and 2 together.

Figure: 1.988 mW at tt by estimate: the whole circuit's 2.036 mW less 3.3 V times -14.45 uA on the averaging block bench at +10 uA. The block bench reads an offset of 63.0 nA and a linearity of 0.261 %, and the amplifier keeps attempt 2's phase margin of 57.4 deg at ff_hot: three averaging rows lost for 48 uW. Dropped.

Run: `signoff sim signoff/zarwatt.toml avgblock --corner tt --samples 0` on a copy with both changes, schematic.

The reference is chopped so that its up and down currents swap devices, and for that it needs a 1:1 PMOS mirror fed by an NMOS copy of the IBIAS diode: 12.5 uA of feed and 12.5 uA of output from VDDA whatever d does. With the amplifier's 7.4 uA and the multiplier's 581 uA at Ix = Iy = +10 uA, averaging mode draws about 2.03 mW at tt. Meeting 2.0 mW needs at least 11 uA less, which only the reference holds, and stopping its idle side costs the offset and the linearity.

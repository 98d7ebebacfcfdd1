# avg_power, attempt 2

Change: zw_avgint at about half its bias: the tail W 0.8 instead of 1.6 (1 uA), the NMOS gate stack's source W 0.6 instead of 1.2 and the PMOS gate stack's source L 8 instead of 4, which halve the class-AB output's quiescent current. The amplifier draws 3.70 uA instead of 7.43 uA at tt.

Figure: 2.025 mW at tt by estimate: the whole circuit's 2.036 mW less 3.3 V times -3.42 uA, the change of VDDA current on the averaging block bench at +10 uA. The phase margin falls to 59.8 / 65.5 / 57.4 deg at tt / ss_cold / ff_hot (avg_stability, at least 60 deg) and vint reaches VMID - 726 mV at ff_hot against the +-0.7 V target. Dropped.

Runs: `signoff sim signoff/zarwatt.toml avgswing avgstability` and `avgblock --corner tt --samples 0` on a copy with the change, schematic.

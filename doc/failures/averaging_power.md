# Averaging power

The project's row avg_power holds averaging mode to the specification's 2.0 mW at 3.3 V, 27 C and the worst input. The whole circuit reads 2.036 mW at tt, at Ix = Iy = +10 uA (average bench, `signoff sim signoff/zarwatt.toml average --corner tt`).

## Cause

| Part at Ix = Iy = +10 uA, tt | VDDA current |
|---|---|
| the multiplier in run mode, same circuit and inputs | 580.9 uA |
| averaging mode, all blocks | 615.0 uA |
| zw_avgref, whatever d does | 25.0 uA |
| zw_avgint, quiescent | 7.4 uA |

VDDL adds 3.6 uA in averaging mode. The plan gave the averaging blocks 35 uA on a multiplier of 571 uA; the multiplier now draws 581 uA at this input, after the loop's supply-window change and the stacked IBIAS diode, which leaves 25 uA. The reference alone takes that: it is chopped so that its up and down currents swap devices, and for that it runs a 1:1 PMOS mirror fed by an NMOS copy of the IBIAS diode, 12.5 uA of feed and 12.5 uA of output, and its idle side runs into VMID so that d edges move no charge (the failure note Averaging reference first cut).

## Attempts

| Attempt | Change | avg_power at tt | What it cost |
|---|---|---|---|
| 1 | the PMOS output stops while d is high | 1.997 mW, by estimate | offset 62.5 nA, linearity 0.241 % |
| 2 | the amplifier at half its bias, 3.70 uA | 2.025 mW, by estimate | phase margin 57.4 deg at ff_hot, vint at VMID - 726 mV |
| 3 | both | 1.988 mW, by estimate | all of the above |

Each estimate is the whole circuit's 2.036 mW less 3.3 V times the change of VDDA current on the averaging block bench at +10 uA, from a copy with the change (`signoff sim signoff/zarwatt.toml avgblock --corner tt --samples 0`, with avgswing and avgstability for attempt 2). Each attempt has its record under doc/attempts. All three were dropped, and the row stays on signoff/pending at 2.036 mW.

A reference that met the budget would need its feed at a fraction of its output, through a ratioed PMOS mirror that chop cannot swap, which leaves the mirror's mismatch in the offset, or the multiplier's own current cut in averaging mode, which the plan rules out.

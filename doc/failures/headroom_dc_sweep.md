# Headroom bench that never applied Iy

The headroom bench first swept VDDA by `.dc` at the four full-scale points, and every point of its second sweep fell into gmin stepping, so it ran for over ten minutes without finishing. It was changed to ramp VDDA in a transient at 10 mV/us and to set Ix and Iy by `alter` before each `tran`. The fixture's Iy source is a pulse, and a transient follows a pulse from its first value, so Iy stayed at zero in every run: the four "full-scale" outputs were 23, 36, 36 and 23 nA at tt, and the margins of 1085, 566 and 1657 mV at tt, ss_cold and ff_hot judged an output that was zero.

Cause of the gmin stepping: under signoff's start-up file ngspice runs in its HSPICE compatibility mode, which starts every `.dc` point afresh from junction values. The two control lines of the tool notes ("ngspice") that clear that flag once the deck is read, with the tighter reltol that goes with them, let each point start from the previous one.

Fix: the bench is a `.dc` sweep of VDDA from the corner supply plus 0.4 V down to 2.0 V in 5 mV steps, at each full-scale point, with those control lines. Its data holds both input ammeters, and the post script fails when an input is not within 1 % of its +-10 uA (tests/test_measure.py feeds it a written case with Iy at zero, which must fail). The honest sweep showed the loop's supply window, the failure note Loop supply window.

## A point that fell back to a transient operating point

With the loop's narrower zero resistors and the bias cell's start-up path, the netlist changed enough that one point of the headroom sweep at ss_cold (VDDA 2.4 V, Ix = Iy = -10 uA) failed gmin and source stepping, and ngspice solved it by a transient operating point. That takes each source from its transient function at time zero, and iiy's pulse still started from the fixture's Iy of zero, because the bench had changed only its dc value. Iy read -0.1 nA at that point, so the post script failed the run, as it must. No circuit fault was involved: the neighbouring points and a rerun with the pulse set read the same outputs as before.

Fix: the bench sets the pulse of iiy together with its dc value (`alter @iiy[pulse]`), so a point solved either way has the claimed input. The row reads 530, 245 and 1100 mV at tt, ss_cold and ff_hot (1100 mV at ff_hot is one 5 mV step above the figure before these circuit changes).

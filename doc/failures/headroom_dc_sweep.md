# Headroom sweep stuck in gmin stepping

A DC sweep of VDDA at the four full-scale points fell into gmin stepping at every point of its second sweep and ran for over ten minutes without finishing.

Fix: the headroom bench ramps VDDA in a transient at 10 mV/us, slow enough to be quasi-static, and resamples each record with linearize so that the four outputs share one VDDA axis.

* zarwatt core: two squarers and the subtractor, one common-centroid block
.subckt zw_core VDDA VSS vbn vcn vbp vcp i1a i1b i2a i2b ocore
xs1 VDDA VSS vbn vcn vbp vcp vbl vcl vshift i1a i1b f1a f1b zw_squarer
xs2 VDDA VSS vbn vcn vbp vcp vbl vcl vshift i2a i2b f2a f2b zw_squarer
xd VDDA VSS vbp vcp i1a i1b i2a i2b f1a f1b f2a f2b ocore zw_subtract

* loop IB line: one bias unit into a long PMOS diode that the four loops copy
* Its own error is common to the four loops and leaves S1 - S2.
xlr0 lr0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 vbl vcn lr0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld vbl vbl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loop IB cascode line at an eighth of a unit, gates only
* Narrow diode at the longest bin: vcl leaves xpb 0.3 to 0.5 V over its VDSAT and the cascode room down to 2.7 V.
xlc0 lc0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc1 vcl vcn lc0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcd vcl vcl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level-shift line: PMOS diode the loops copy, over a long NMOS diode, less 1.25 uA from xsc
* xsc sets the knee: a copy carries 20 nA at ss_cold 2.7 V, 0.7 uA at 3.0 V, 2.2 uA at tt, 5.4 uA at ff_hot 4.0 V.
xshd vshift vshift VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsc vshift vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn vshift vshift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

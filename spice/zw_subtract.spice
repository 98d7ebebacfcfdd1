* zarwatt subtractor: ocore = S1 - S2, each loop's IN + IP from an M12 copy and a copy of its fold diode
* g1a g1b: squarer 1 injection nodes (M12 gates), f1a f1b: its fold diodes; g2a g2b f2a f2b: squarer 2.
.subckt zw_subtract VDDA VSS vbp vcp g1a g1b g2a g2b f1a f1b f2a f2b ocore

* copy cascode line at half a unit: replica of M12 under a cascode diode, so each copy sits at about the VDS of its M12
xpr0 pr0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpr1 vcc vcp pr0 pr0 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrc vcc vcc rc VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrm rc rc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* squarer 1, M12 and fold copies, into the PMOS mirror
xc1a0 c1a0 g1a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk1a0 d1 vcc c1a0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1a1 c1a1 f1a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk1a1 d1 vcc c1a1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1b0 c1b0 g1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk1b0 d1 vcc c1b0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1b1 c1b1 f1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk1b1 d1 vcc c1b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* squarer 2, M12 and fold copies, straight from ocore
xc2a0 c2a0 g2a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk2a0 ocore vcc c2a0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2a1 c2a1 f2a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk2a1 ocore vcc c2a1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2b0 c2b0 g2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk2b0 ocore vcc c2b0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2b1 c2b1 f2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk2b1 ocore vcc c2b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS mirror 1:1, six units a side on one cascode node, 50 uA at full scale stays under 10 uA a unit
* L = 8 um halves the mirror's offset term for twice the gate area on d1.
xpi0 pi d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqi0 d1 vcp pi pi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpi1 pi d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqi1 d1 vcp pi pi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpi2 pi d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqi2 d1 vcp pi pi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpi3 pi d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqi3 d1 vcp pi pi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpi4 pi d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqi4 d1 vcp pi pi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpi5 pi d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqi5 d1 vcp pi pi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

xpo0 po d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqo0 ocore vcp po po sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpo1 po d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqo1 ocore vcp po po sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpo2 po d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqo2 ocore vcp po po sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpo3 po d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqo3 ocore vcp po po sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpo4 po d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqo4 ocore vcp po po sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpo5 po d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xqo5 ocore vcp po po sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends

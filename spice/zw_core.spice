* zarwatt core: two squarers and the subtractor, one common-centroid block
.subckt zw_core VDDA VSS vbn vcn vbp vcp i1a i1b i2a i2b ocore
xs1 VDDA VSS vbn vcn vbp vcp vbl i1a i1b f1a f1b zw_squarer
xs2 VDDA VSS vbn vcn vbp vcp vbl i2a i2b f2a f2b zw_squarer
xd VDDA VSS vbp vcp i1a i1b i2a i2b f1a f1b f2a f2b ocore zw_subtract

* loop IB line: one bias unit into a long PMOS diode that the four loops copy
* Its own error is common to the four loops and leaves S1 - S2.
xlr0 lr0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 vbl vcn lr0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld vbl vbl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

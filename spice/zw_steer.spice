* zarwatt output steering and sense resistor
.subckt zw_steer VDDA VSS ocore IOUT sense sum VMID cal calb avg avgb

* 50 um N and 100 um P give about 100 Ohm at tt and 170 Ohm at ss_cold,
* and 0.13 nA into the off path at ff_hot.

* run enable: NOR of cal and avg, then an inverter for the PMOS
* Sized to switch the run gate's 0.3 pF within a few ns, as the level shifters did.
xnrp1 rna cal VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrp2 run avg rna VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrn1 run cal VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrn2 run avg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xivp runb run VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xivn runb run VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* run gate, on with cal and avg low
xnr ocore run IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpr ocore runb IOUT VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* calibration gate, on with cal high
xnc ocore cal sense VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc ocore calb sense VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* averaging gate, on with avg high, into the integrator's sum node
xna ocore avg sum VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa ocore avgb sum VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* sense resistor, 49.9 kOhm at tt, body to VSS
xrs sense VMID VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.8

* wire loads
cwo ocore VSS 30f
cws sense VSS 20f
cwa sum VSS 20f
.ends

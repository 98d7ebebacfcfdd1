* zarwatt output steering and sense resistor
.subckt zw_steer VDDA VSS ocore IOUT sense VMID cal calb

* 50 um N and 100 um P give about 100 Ohm at tt and 170 Ohm at ss_cold,
* and 0.13 nA into the off path at ff_hot.

* run gate, on with cal low
xnr ocore calb IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpr ocore cal IOUT VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* calibration gate, on with cal high
xnc ocore cal sense VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc ocore calb sense VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* sense resistor, 49.9 kOhm at tt, body to VSS
xrs sense VMID VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.8

* wire loads
cwo ocore VSS 30f
cws sense VSS 20f
.ends

* zarwatt comparator preamplifier
.subckt zw_preamp VDDA VDDL VSS vbn vcn cal calb avg avgb sense vint inm outp outm
* on in calibration (cal: full tail, input sense) and in averaging (avg: quarter-unit tail, input vint)

* The pair sits in the substrate and the loads return to VDDL; VDDA feeds the control and selector.

* enable: enb = not (cal or avg)
xorp1 ena cal VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xorp2 enb avg ena VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xorn1 enb cal VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorn2 enb avg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input selector: sense in calibration, vint in averaging
* Small gates: they add under 2 kOhm to the 50 kOhm sense source and a few fF to its node.
xssn sense cal inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssp sense calb inp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvn vint avg inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvp vint avgb inp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 600 um2 a side for 0.47 mV sigma, wide and short for gm/Id near 19
* Bulk at VSS on purpose. With the bulk on the common source, VGS fell to 0.6 V at ff_hot and
* the pair went into triode with VDDA 3.6 V and VDDL 1.62 V (gain 0.03).
xa1 outm inp cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xa2 outm inp cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xa3 outm inp cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xa4 outm inp cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xb1 outp inm cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xb2 outp inm cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xb3 outp inm cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xb4 outp inm cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58

* loads to VDDL, 40 kOhm a side: gain 6 to 11 over corners, common mode about 0.4 V below VDDL
xrp1 top rp1 VSS sky130_fd_pr__res_high_po w=2 l=60
xrp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=2 l=60
xrp3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=2 l=60
xrp4 rp3 outp VSS sky130_fd_pr__res_high_po w=2 l=60
xrm1 top rm1 VSS sky130_fd_pr__res_high_po w=2 l=60
xrm2 rm1 rm2 VSS sky130_fd_pr__res_high_po w=2 l=60
xrm3 rm2 rm3 VSS sky130_fd_pr__res_high_po w=2 l=60
xrm4 rm3 outm VSS sky130_fd_pr__res_high_po w=2 l=60

* calibration: loads straight to VDDL
* One switch for both loads keeps its resistance out of the offset.
xld top calb VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* averaging: loads to VDDL through a shared 140 kOhm, decoupled to VDDL
* The quarter tail alone would leave the outputs 0.1 V below VDDL and one of them at VDDL in
* a decision, which kicks the latch's nets beyond the rails. The whole tail crosses the shared
* segment, so the outputs sit 0.4 V below VDDL as in calibration and at least 0.35 V below
* it however far the pair is steered. The capacitor holds the shared node against the latch's
* common-mode kickback: without it the kick reached the latch's inputs 0.1 V above VDDL at ff_hot.
xlda topa avgb VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra1 topa ra1 VSS sky130_fd_pr__res_high_po w=1 l=60
xra2 ra1 ra2 VSS sky130_fd_pr__res_high_po w=1 l=60
xra3 ra2 ra3 VSS sky130_fd_pr__res_high_po w=1 l=60
xra4 ra3 ra4 VSS sky130_fd_pr__res_high_po w=1 l=60
xra5 ra4 ra5 VSS sky130_fd_pr__res_high_po w=1 l=60
xra6 ra5 ra6 VSS sky130_fd_pr__res_high_po w=1 l=60
xra7 ra6 top VSS sky130_fd_pr__res_high_po w=1 l=60
xctop top VDDL sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* off: outputs held at VSS
* Outputs left at VDDL would be kicked above it by each latch precharge.
xop outp enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xom outm enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, two bias units
* At ss_cold the tail node falls to 0.46 V and the cascodes leave saturation, but the current
* stays within 1 %.
xt1 t1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 tc vcn t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 t2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 tc vcn t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable in series with the tail, calibration only
* Switching the cascode gates instead pulled the shared vcn line down by 0.5 V at each enable.
xen cs cal tc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* averaging tail, a quarter bias unit (2.5 uA), with its own enable
* Steps of vint are hundreds of millivolts, so an eighth of the calibration tail decides them,
* with a gain near 1.5; the smaller differential swing keeps the outputs' high side low.
xta ta vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca tca vcn ta VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xena cs avg tca VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wires
cwc cs VSS 50f
cwp outp VSS 10f
cwm outm VSS 10f
cwi inp VSS 20f
cwr inm VSS 20f
.ends

* zarwatt averaging reference: 12.5 uA into sum with d low, out of sum with d high
* Two NMOS copies of the IBIAS diode and a 1:1 PMOS mirror. In each chop state one NMOS copy
* feeds the mirror's diode and the other sinks from sum; chop swaps both pairs, so over a window
* the up and down currents both average to the mean of the two copies.
*   chop low:  n1 feeds, p1 is the diode; up p2, down n2
*   chop high: n2 feeds, p2 is the diode; up p1, down n1
* The source and the sink never stop: whichever of them d does not put on sum runs into VMID.
* Every node of the block then sits still whatever d does, so a d edge moves no charge into sum
* beyond its timing, and the stacks of the copies never leave saturation.
.subckt zw_avgref VDDA VSS vbn vcn vbp vcp sum VMID en enb d db chop chopb
* vbp is not used here

* control, VDDA logic: f1, f2 feed enables; dn sink on sum, dm sink on VMID; upb source on sum,
* upmb source on VMID (both low active); g1b, g2b diode on (low)
* The sum and VMID gates of each side are mirror images driven by d and db, so the break between
* them, and with it the charge of a pair of d edges, is the same at both edges.
* NOR: feeds and sink need en
xf1p1 f1a chop VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1p2 f1 enb f1a VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1n1 f1 chop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf1n2 f1 enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf2p1 f2a chopb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2p2 f2 enb f2a VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2n1 f2 chopb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf2n2 f2 enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnp1 dna db VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnp2 dn enb dna VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn1 dn db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnn2 dn enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmp1 dma d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmp2 dm enb dma VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmn1 dm d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmn2 dm enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NAND: diode and source need en
xg1p1 g1b chopb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p2 g1b en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n1 g1b chopb g1a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n2 g1a en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p1 g2b chop VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p2 g2b en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n1 g2b chop g2a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n2 g2a en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupp1 upb db VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupp2 upb en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupn1 upb db upa VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupn2 upa en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xump1 upmb d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xump2 upmb en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xumn1 upmb d upma VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xumn2 upma en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS copies, five stacks each against the four of the IBIAS diode in zw_bias, under a cascode
* at the diode cascode's density
* The diode sits at 0.26 V, near the edge of saturation, where 1 mV of drain voltage moves a
* copy by 1 %; switches go above the cascodes so that their drop never reaches the copies.
xn11 x1 vbn VSS zw_avgref_stack
xn12 x1 vbn VSS zw_avgref_stack
xn13 x1 vbn VSS zw_avgref_stack
xn14 x1 vbn VSS zw_avgref_stack
xn15 x1 vbn VSS zw_avgref_stack
xc1 w1 vcn x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn21 x2 vbn VSS zw_avgref_stack
xn22 x2 vbn VSS zw_avgref_stack
xn23 x2 vbn VSS zw_avgref_stack
xn24 x2 vbn VSS zw_avgref_stack
xn25 x2 vbn VSS zw_avgref_stack
xc2 w2 vcn x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS switches, two in each path so that every path loads the cascode alike
xs1f w1 f1 h1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1g h1 f1 g VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1r w1 chop m VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2f w2 f2 h2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2g h2 f2 g VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2r w2 chopb m VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd m dn sum VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm m dm VMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror at the PMOS unit's density (W=24 L=4 at 10 uA), cascoded by vcp
* The diode closes through its cascode and switches, so diode and output drains sit alike.
xp1 y1 g VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xq1 v1 vcp y1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2 y2 g VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xq2 v2 vcp y2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS switches
xt1f v1 g1b j1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1g j1 g1b g VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1r v1 chopb k VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2f v2 g2b j2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2g j2 g2b g VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2r v2 chop k VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtu k upb sum VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm k upmb VMID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror off with en low
xgoff g en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wires
cwg g VSS 20f
cws sum VSS 30f
cwm VMID VSS 30f
.ends

* a copy's stack, as zw_bias_stack: four W=8 L=4 units, the top one with its bulk on its source
.subckt zw_avgref_stack top gate VSS
xu1 top gate s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2 s2 gate s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3 s3 gate s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4 s4 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

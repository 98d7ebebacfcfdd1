* zarwatt comparator latch
.subckt zw_latch VDDL VSS clk inp inm comp

* input filter, 2 ns
* Holds the decision kickback to a common-mode step of its own. Unfiltered, the kick reached the
* preamp outputs, whose sources differ (50 kOhm sense against VMID), and gave 0.9 mV of offset.
xfp inp gp VSS sky130_fd_pr__res_high_po w=1 l=60
xfm inm gm VSS sky130_fd_pr__res_high_po w=1 l=60
xcp gp VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcm gm VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* StrongARM: clk low precharges every inner node, rising clk decides
xtl tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 4 um2 a side: 2.4 mV sigma, a tenth of it after the preamp gain
xi1 di1 gp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2 di1 gp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3 di2 gm tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4 di2 gm tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters, a1 falls when inp is higher
xn1 a1 a2 di1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 a2 a1 di2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 a1 a2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 a2 a1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xr1 a1 clk VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 a2 clk VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 di1 clk VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 di2 clk VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, both low in precharge
* They load a1 and a2 alike whatever the held state. NAND gates on a1 and a2 gave a
* state-dependent Miller load and 7 mV of hysteresis.
xb1p b1 a1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p b2 a2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, pulled down by b1 or b2 against weak keepers, holds through precharge
* Ratioed so that no stack node floats: the internal nodes of NAND stacks were coupled to -0.24 V.
xs1 qb b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 q b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p q qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2p qb q VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xbp comp qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn comp qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wires
cw1 a1 VSS 2f
cw2 a2 VSS 2f
cw3 q VSS 5f
cw4 qb VSS 5f
.ends

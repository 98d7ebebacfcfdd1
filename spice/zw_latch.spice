* zarwatt comparator latch
.subckt zw_latch VDDL VSS clk inp inm comp

* input filter, 20 kOhm into 0.45 pF and the pair's gates
* Holds the decision kickback to a common-mode step on gp and gm. Unfiltered, the kick reached
* the preamp outputs, whose sources differ (50 kOhm sense against VMID), and gave 0.9 mV of offset.
xfp inp gp VSS sky130_fd_pr__res_high_po w=1 l=60
xfm inm gm VSS sky130_fd_pr__res_high_po w=1 l=60
* 15 um a side holds the pair's gates below VDDL while the faster a-node precharge
* lifts the drains and tail under them (12 um let gp reach VDDL + 32 mV at ff_hot)
xcp gp VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcm gm VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* clock buffer
* A sharp inner clock turns the precharge devices off before the tail conducts. On the 5 ns
* clock edge itself they fought the input pair, and their mismatch doubled the latch offset.
xq0p ckb clk VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=2: drives the drain dummies' gates as well
xq0n ckb clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1p ck ckb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* StrongARM: ck low precharges every inner node, rising ck decides
* Weak tail and drain precharge so the large input pair does not kick its own gates and drains far
* beyond the rails: fast edges put gp 0.5 V and di 0.8 V above VDDL.
xtl tail ck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail cap, 0.1 pF
* The tail floats while the preamp is off, and the falling ck coupled it to -38 mV.
xct tail VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* input pair, 32 um2 a side: 0.8 mV sigma, 0.1 to 0.15 mV at the preamp input
xi1 di1 gp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2 di1 gp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi3 di1 gp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi4 di1 gp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi5 di2 gm tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi6 di2 gm tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi7 di2 gm tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi8 di2 gm tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integration caps, 0.2 pF
* Also hold the drains near VDDL when the pair's channel charge moves at the decision.
xcd1 di1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd2 di2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cross-coupled inverters, a1 falls when inp is higher
xn1 a1 a2 di1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 a2 a1 di2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 a1 a2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 a2 a1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
* l=0.15 on the a nodes: at l=1 the channel charge left as ck rose lifted a1 and a2
* to VDDL + 86 mV at ff_hot, with nothing to take it off while the pair is off
xr1 a1 ck VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 a2 ck VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 di1 ck VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 di2 ck VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drain dummies, source and drain on di, on while ckb is low
* The pair's channel forms as the tail falls and draws its electrons partly from the drains,
* which rose to VDDL + 66 mV at ff_hot. Each dummy's channel, formed just before on the
* falling ckb, takes about the same charge the other way. Off while di is low.
xe1 di1 ckb di1 VDDL sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xe2 di2 ckb di2 VDDL sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38

* buffers, both low in precharge
* They load a1 and a2 alike whatever the held state. NAND gates on a1 and a2 gave a
* state-dependent Miller load and 7 mV of hysteresis.
xb1p b1 a1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p b2 a2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, pulled down by b1 or b2 against weak keepers, holds through precharge
* Ratioed so that no stack node floats: the inner nodes of NAND stacks were coupled to -0.24 V.
* Keepers at l=0.15: at l=0.5 their gate capacitance coupled the falling side into the low
* side, to -76 mV at tt; the set devices still outdrive them five to nine times.
xs1 qb b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 q b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p q qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2p qb q VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xbp comp qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn comp qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wires and the a-node load
cw1 a1 VSS 10f
cw2 a2 VSS 10f
* 10 fF on q and qb: at 5 fF the set edge coupled the low side to -29 mV (tt)
cw3 q VSS 10f
cw4 qb VSS 10f
.ends

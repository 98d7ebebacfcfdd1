* zarwatt averaging integrator: amplifier holding sum at VMID, Cint from sum to vint
* zw_avgint is zw_avgint_amp with zw_avgint_cap; the halves stay apart so a bench can break the loop.
.subckt zw_avgint VDDA VSS vbn vcn vbp vcp VMID sum vint en enb hold holdb
xamp VDDA VSS vbn vcn vbp vcp VMID sum vint en enb hold holdb zw_avgint_amp
xcap sum vint VSS zw_avgint_cap
.ends

* Cint, 63 pF at tt (56 pF with capacitors low), stacked MIM: cap_mim_m3_1 under cap_mim_m3_2
* on one footprint. Eight 44.3 um squares a layer, 3.96 pF each. 56 pF left no room for the sum
* node's dip of about 0.1 V at each reference edge: vint reached VMID - 0.76 V at ff_hot.
* met3 is the lowest plate and goes on vint, so its substrate capacitance loads the amplifier
* and not the sum node.
.subckt zw_avgint_cap sum vint VSS
xc11 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc12 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc13 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc14 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc15 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc16 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc17 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
xc18 sum vint sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
* upper layer: met4 bottom plate on sum, capm2 top plate on vint
xc21 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc22 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc23 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc24 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc25 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc26 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc27 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
xc28 vint sum sky130_fd_pr__cap_mim_m3_2 w=44.3 l=44.3
* met3 plate over field oxide, about 0.03 fF/um2 on 15,700 um2
cbot vint VSS 0.47p
* sum routing across the array
cws sum VSS 50f
.ends

* amplifier: NMOS pair, mirror load, class-AB output with a floating control pair
* Current at tt 3.3 V, zero output: tail 1.9, floating branch 1.0, gate stacks 0.7 and 0.5,
* output 3.4; 7.5 uA in all, bias copies included.
.subckt zw_avgint_amp VDDA VSS vbn vcn vbp vcp VMID sum out en enb hold holdb

* input pair, bulk on its source in deep n-well, 1 uA a side in weak inversion
* sum drives the mirror's diode side, so sum is the inverting input
xm1 a VMID cs cs sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d sum cs cs sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, long for output resistance at a
xm3 d d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 a d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, a fifth of a unit: 2 uA, enable in series
xmt t vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmte cs en t VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating branch, 1 uA from VDDA into a, through the control pair to b, 1 uA out of b
* The source is W 2, not 2.4: narrow PMOS copies run 20 % high, and the excess set 13 mV of
* offset at the sum node.
xmfs fs vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfse a enb fs VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfk fk vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmfke b en fk VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating control pair, each at half the branch current
xmfp b gp a VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfn a gn b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate stack of the NMOS control device: 0.7 uA into two diodes
* xdn2 is xmfn at the same current; xdn1 sets the output sink at 4 times its current
xdgs gs vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3.38 ps=3.38
xdgse gn enb gs VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 gn gn gn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 gn1 gn1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate stack of the PMOS control device, the mirror image at 0.5 uA
xdps pk vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpse gp en pk VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 gp gp gp1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 gp1 gp1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* class-AB output, 3.4 uA quiescent, 22.5 uA through Cint at 0.7 V from either rail
xmp out a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn out b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller capacitors to both output gates, each behind a zero resistor of about 50 kOhm
* The resistors move the right-half-plane zero into the left half: 54 deg at tt without them.
xcca za a sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrza out za VSS sky130_fd_pr__res_high_po w=1 l=150
xccb zb b sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrzb out zb VSS sky130_fd_pr__res_high_po w=1 l=150

* off: output gates to their rails
xmoa a en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmob b enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off: control gates to their rails too
* Left on their idle diode stacks they float near two thresholds, and the control pair
* then conducts 1.4 uA from a at VDDA to b at VSS.
xmgp gp en VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn gn enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off: sum and out parked on VMID
xmsn sum enb VMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp sum en VMID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon out enb VMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop out en VMID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switch across Cint
xmhn sum hold out VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhp sum holdb out VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wires
cwa a VSS 10f
cwb b VSS 10f
cwo out VSS 30f
.ends

* zarwatt bias: every current a mirror of IBIAS
* vbn/vcn gate an NMOS unit sink (W=8 L=4 under a W=8 L=4 cascode) at 10 uA.
* vbp/vcp gate a PMOS unit source (W=24 L=4 under a W=24 L=4 cascode) at 10 uA.
* vbn is the IBIAS pin itself.
.subckt zw_bias VDDA VSS vbn vcn vbp vcp

* reference, wide-swing cascode so the units see its drain voltage
* The diode is four stacks of four W=8 L=4 units, a unit's W/L at 16 times its area, so that its
* mismatch no longer dominates Iref against IBIAS. Each stack's top unit has its bulk on its own
* source: with every bulk at VSS the stacks ran 9 % weak against a single unit, with every bulk on
* its source 6 % strong; this way a unit copy of vbn stays within 1 % of 10 uA at every corner.
xnr1 vbn vcn nr0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr01 nr0 vbn VSS zw_bias_stack
xnr02 nr0 vbn VSS zw_bias_stack
xnr03 nr0 vbn VSS zw_bias_stack
xnr04 nr0 vbn VSS zw_bias_stack

* PMOS reference, fed by an NMOS unit
xnp0 np0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp1 vbp vcn np0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr1 vbp vcp pr0 pr0 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpr0 pr0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* NMOS cascode line: quarter-width diode sits about one overdrive above vbn
xpc0 pc0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc1 vcn vcp pc0 pc0 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xncd vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode line: quarter-width diode
xnc0 nc0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc1 vcp vcn nc0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcd vcp vcp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start-up: with vcn low every branch is off, the IBIAS pin among them, and nothing else leaves that state
* xsu0 pulls su low while the pin sits at VDDA; running, it takes a trickle from vbn's small copy
xsu0 su vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lifts su to VDDA once vbp conducts, which turns xsu2 off
xsu1 su vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* feeds vcn while su is low
xsu2 vcn su VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias lines run across the die
cwn vbn VSS 50f
cwcn vcn VSS 50f
cwp vbp VDDA 50f
cwcp vcp VDDA 50f
.ends

* four W=8 L=4 units in series, the top one in deep n-well with its bulk on its source
.subckt zw_bias_stack top gate VSS
xu1 top gate s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2 s2 gate s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3 s3 gate s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4 s4 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

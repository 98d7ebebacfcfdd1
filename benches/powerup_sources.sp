* zarwatt power-up sources: supplies and the IBIAS reference ramped from 0 V
* VDDA, VDDL and the reference current rise linearly from 0 at t = 0 over tramp, set by the deck

* supplies, linear ramps from 0 V
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})

* IBIAS reference: 10 uA that ramps with the supplies, into an NMOS diode, then a 1:1 NMOS mirror
* into a PMOS diode on VDDA and a 1:1 PMOS mirror to the pin, so the pin never rises above VDDA.
* Each device is two long units stacked, which keeps the pin within 0.6 % of 10 uA from 0.8 to 1.7 V.
iref 0 nrefs pwl(0 0 {tramp} 10u)
vmref nrefs nref 0
xnref nref nref nrs 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrs nrs nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncp pref nref ncs 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncs ncs nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpref pref pref prs vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xprs prs pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcp ibs pref pcs vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcs pcs pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
vmb ibs ibias 0

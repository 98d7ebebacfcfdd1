* zarwatt bench sources: supplies, IBIAS, VMID, the inputs, the run load
* gear: trapezoidal leaves false gate currents of tens of nA after 5 V gate edges
.option method=gear
.param ix=0 iy=0 diy=0 acy=0 vtop={vdd}

* supplies
vdda vdda 0 {vtop}
vddl vddl 0 {vddl}

* IBIAS from a cascoded source, 10 GOhm
ibias vdda ibs 10u
rbias vdda ibs 10g
vmb ibs ibias 0

* VMID from an outside buffer at half of VDDA, 200 Ohm
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 200
cmid vmid 0 10p

* inputs, positive into the pin, 10 GOhm sources, ammeters at the pins
iix 0 ixs {ix}
rix ixs 0 10g
vmx ixs ix 0
iiy 0 iys dc {iy} ac {acy} pulse({iy} {iy+diy} 1u 20n 20n 1 2)
riy iys 0 10g
vmy iys iy 0

* run load: 2 kOhm res_high_po and 1 pF MIM to VMID, ammeter in series
vmeas iout iol 0
xrl iol vmid 0 sky130_fd_pr__res_high_po w=1 l=5.0
xcl iout vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22

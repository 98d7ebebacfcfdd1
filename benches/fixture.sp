* zarwatt fixture: supplies, the sources with their impedances, the run load
.include ../spice/zw_analog.spice
* gear: trapezoidal leaves false gate currents of tens of nA after 5 V gate edges
.option method=gear
.param ix=0 iy=0 diy=0 acy=0 code=32 calv=0 halfv=0 clkon=0 vtop={vdd}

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

* trim code and controls from VDDL logic drivers, 500 Ohm
vt0 t0d 0 {vddl*(floor(code/1)-2*floor(code/2))}
vt1 t1d 0 {vddl*(floor(code/2)-2*floor(code/4))}
vt2 t2d 0 {vddl*(floor(code/4)-2*floor(code/8))}
vt3 t3d 0 {vddl*(floor(code/8)-2*floor(code/16))}
vt4 t4d 0 {vddl*(floor(code/16)-2*floor(code/32))}
vt5 t5d 0 {vddl*(floor(code/32)-2*floor(code/64))}
vcal cald 0 {vddl*calv}
vhalf halfd 0 {vddl*halfv}
rt0 t0d trim0 500
rt1 t1d trim1 500
rt2 t2d trim2 500
rt3 t3d trim3 500
rt4 t4d trim4 500
rt5 t5d trim5 500
rcal cald cal 500
rhalf halfd half 500

* comparator clock: rising 0.5 us into each 1 us cycle, 5 ns edges
vclk clkd 0 pulse(0 {vddl*clkon} 500n 5n 5n 490n 1u)
rclk clkd cmp_clk 500
ccomp comp 0 5f

* output latch from a known state: a failed operating point leaves it metastable
.ic v(xdut.xlatch.q)=0

xdut vdda vddl 0 ibias ix iy vmid iout trim0 trim1 trim2 trim3 trim4 trim5 cal half cmp_clk comp zw_analog

* run load: 2 kOhm res_high_po and 1 pF MIM to VMID, ammeter in series
vmeas iout iol 0
xrl iol vmid 0 sky130_fd_pr__res_high_po w=1 l=5.0
xcl iout vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22

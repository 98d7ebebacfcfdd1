* zarwatt review: loop and pair vertex, edge-device current, injection-node pole, input resistance
* one loop and one squarer from their schematics; the core itself is the drawn one
.include ../spice/zw_loop.spice
.include ../spice/zw_squarer.spice
vdda vdda 0 {vdd}
ibias vdda ibs 10u
rbias vdda ibs 10g
vmb ibs ibias 0
xb vdda 0 ibias vcn vbp vcp zw_bias

* loop IB line as in zw_core
xlr0 lr0 ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 vbl vcn lr0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld vbl vbl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loop IB cascode line and level-shift line as in zw_core
xlc0 lc0 ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc1 vcl vcn lc0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcd vcl vcl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshd vshift vshift vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsc vshift vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn vshift vshift 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one loop, ideal injection, an M12 copy at about the loop's VDS (copy currents come out of the ammeters negative)
iin 0 ns 0
vmi ns in 0
xl vdda 0 ibias vcn vbp vcp vbl vcl vshift in s f zw_loop
xcl dl in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vdl dl 0 1.05

* a balanced pair fed +Iin and -Iin, copies of both M12
fneg inb 0 vmi 1
xs vdda 0 ibias vcn vbp vcp vbl vcl vshift ina inb fa fb zw_squarer
fpos 0 ina vmi 1
xca da ina 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vda da 0 1.05
xcb db inb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vdb db 0 1.05

* the core at zero input with its output copies, for the injection-node impedance
i1a 0 i1a dc 0 ac 1
i1b 0 i1b 0
i2a 0 i2a 0
i2b 0 i2b 0
xc vdda 0 ibias vcn vbp vcp i1a i1b i2a i2b ocore zw_core
vo ocore 0 {vdd/2}

* the input stage into a second core, for the input resistance at the pins
iix 0 ix 0
iiy 0 iy 0
xi2 vdda 0 ibias vcn vbp vcp ix iy j1a j1b j2a j2b zw_input
xc2 vdda 0 ibias vcn vbp vcp j1a j1b j2a j2b ocore2 zw_core
vo2 ocore2 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
dc iin -20u 20u 1u
let iin = i(vmi)
let loop = -i(vdl)
let pair = -i(vda) - i(vdb)
wrdata review_dc.txt iin loop pair
ac dec 40 100k 1g
let zmag = mag(v(i1a))
wrdata review_ac.txt zmag
dc iix -10.5u 10.5u 0.5u
let vin = v(ix)
wrdata review_rin_x.txt vin
dc iiy -10.5u 10.5u 0.5u
let vin = v(iy)
wrdata review_rin_y.txt vin
.endc
.end

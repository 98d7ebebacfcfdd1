* zarwatt power-up: supplies and IBIAS from 0 V, calibration after the stated wait, then zero and the four full-scale points
.include ../spice/zarwatt.spice
.include powerup_sources.sp
.model zw_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zw_logic.vvp"]

* RST_N is held low for the wait after both supplies are up, as the datasheet's calibration section
* states, and rises 50 ns after the next rising clock edge, the slowest alignment for the synchroniser.
* tramp comes from benches/powerup.py, one run a ramp.
.param wait=20u
.param release={(floor((tramp + wait)/1u + 1e-6) + 1)*1u + 50n}
.csparam wait={wait}
.csparam stop={release + 33u}

* 1 MHz clock and RST_N from 500 Ohm pin drivers on VDDL, so they ramp with it; 2 ns edges
vclku clku 0 pulse(0 1 1u 2n 2n 498n 1u)
bclk clkd 0 v = v(vddl)*v(clku)
rclk clkd clk 500
vrstu rstu 0 pwl(0 0 {release} 0 {release+2n} 1)
brst rstd 0 v = v(vddl)*v(rstu)
rrst rstd rst_n 500

* instantaneous mode, shortest window
rmode 0 mode 500
rwin1 0 win1 500
rwin0 0 win0 500

* VMID from an outside buffer at half of VDDA, 100 Ohm
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 100

* inputs from current sources, 0.5 pF at each pin, ammeters at the pins
* zero through calibration, then 3 us each from 14 us after release: zero, (+,+), (+,-), (-,-), (-,+), zero
.param start={release+14u}
iix 0 ixs pwl(0 0 {start+3u} 0 {start+3.02u} 10u {start+9u} 10u {start+9.02u} -10u {start+15u} -10u {start+15.02u} 0)
vmx ixs ix 0
cix ix 0 0.5p
iiy 0 iys pwl(0 0 {start+3u} 0 {start+3.02u} 10u {start+6u} 10u {start+6.02u} -10u {start+12u} -10u
+ {start+12.02u} 10u {start+15u} 10u {start+15.02u} 0)
vmy iys iy 0
ciy iy 0 0.5p

* run load: 2 kOhm res_high_po and 1 pF MIM to VMID, ammeter in series
vmeas iout iol 0
xrl iol vmid 0 sky130_fd_pr__res_high_po w=1 l=5.0
xcl iout vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xdut vdda vddl 0 ibias ix iy vmid iout clk rst_n mode win1 win0 done saturated valid over
+ avg15 avg14 avg13 avg12 avg11 avg10 avg9 avg8 avg7 avg6 avg5 avg4 avg3 avg2 avg1 avg0 zarwatt vddl={vddl}
* output pins leaving the IP
cdone done 0 10f
csat saturated 0 10f
cvalid valid 0 10f
cover over 0 10f
cavg15 avg15 0 10f
cavg14 avg14 0 10f
cavg13 avg13 0 10f
cavg12 avg12 0 10f
cavg11 avg11 0 10f
cavg10 avg10 0 10f
cavg9 avg9 0 10f
cavg8 avg8 0 10f
cavg7 avg7 0 10f
cavg6 avg6 0 10f
cavg5 avg5 0 10f
cavg4 avg4 0 10f
cavg3 avg3 0 10f
cavg2 avg2 0 10f
cavg1 avg1 0 10f
cavg0 avg0 0 10f

.control
set wr_singlescale
set wr_vecnames
save i(vmeas) i(vmx) i(vmy) i(vmb) i(vmref) v(vdda) v(vddl) v(ibias) v(rst_n) v(done) v(saturated)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
+ v(xdut.xanalog.vcn) v(xdut.xanalog.vbp) v(xdut.xanalog.vcp) v(xdut.xanalog.xdac.nb)
tran 10n $&stop 0 10n

let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight*(v(xdut.trim$bit) gt v(vddl)/2)
  let weight = 2*weight
end
* the pin's voltage before the vector ibias takes its current
let vbn = v(ibias)
let ix = i(vmx)
let iy = i(vmy)
let iref = i(vmref)
let ibias = i(vmb)
let iout = i(vmeas)
let vdda_v = v(vdda)
let vddl_v = v(vddl)
let rst_level = v(rst_n)
let done_level = v(done)
let saturated_level = v(saturated)
let vcn = v(xdut.xanalog.vcn)
let vbp = v(xdut.xanalog.vbp)
let vcp = v(xdut.xanalog.vcp)
let nb = v(xdut.xanalog.xdac.nb)
linearize ix iy iref ibias iout vdda_v vddl_v rst_level done_level saturated_level code vbn vcn vbp vcp nb
wrdata powerup.txt ix iy iref ibias iout vdda_v vddl_v rst_level done_level saturated_level code vbn vcn vbp vcp nb
print wait > powerup_values.txt
.endc

* zarwatt averaging: calibration, run mode and averaging mode at zero and the four full-scale inputs
.include ../spice/zarwatt.spice
.include sources.sp
.model zw_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zw_logic.vvp"]

* 1 MHz clock, rising at each whole microsecond, 2 ns edges from a 500 Ohm pin driver
vclk clkd 0 pulse(0 {vddl} 1u 2n 2n 498n 1u)
rclk clkd clk 500
* reset released 50 ns after a rising edge
vrst rstd 0 pwl(0 0 2.05u 0 2.052u {vddl})
rrst rstd rst_n 500

* output latch from a known state: a failed operating point leaves it metastable
.ic v(xdut.xanalog.xlatch.q)=0

* MODE high at 21.5 us, after the run-mode points; WIN 1, so that chop stays low to the end
* (a window of 1024 cycles chops after 512) and every record sees one chop state
vmode moded 0 pwl(0 0 21.5u 0 21.502u {vddl})
vwin1 win1d 0 0
vwin0 win0d 0 {vddl}
rmode moded mode 500
rwin1 win1d win1 500
rwin0 win0d win0 500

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

* Cint's own cell fed 1 uA from 1 us, to read its capacitance at the corner (vint side grounded)
xcref cref 0 0 zw_avgint_cap
icref 0 cref pulse(0 1u 1u 1n 1n 1 2)
rcref cref 0 1e15

.control
set wr_singlescale
set wr_vecnames
* Inputs: zero through calibration; run mode at zero and the four full-scale points, 1.5 us
* each from 14 us; averaging from 24 us, 38 cycles a point in the same order: three to settle,
* a record of 32 or more that ends on the d value it starts with, and a cycle to spare.
alter @iix[pwl] = [ 0 0 15.5u 0 15.52u 10u 18.5u 10u 18.52u -10u 21.5u -10u 21.52u 0 62u 0 62.02u 10u 138u 10u 138.02u -10u ]
alter @iiy[pwl] = [ 0 0 15.5u 0 15.52u 10u 17u 10u 17.02u -10u 18.5u -10u 18.52u 10u 20u 10u 20.02u -10u 21.5u -10u 21.52u 0 62u 0 62.02u 10u 100u 10u 100.02u -10u 138u -10u 138.02u 10u 176u 10u 176.02u -10u ]
save i(vmeas) i(vmx) i(vmy) i(vmb) i(vdda) i(vddl) v(vdda) v(vddl) v(vmid) v(done) v(mode)
+ v(xdut.d) v(xdut.avg) v(xdut.hold) v(xdut.chop) v(xdut.xanalog.vint) v(xdut.xanalog.sum) v(cref)
+ v(xdut.cmp_clk) v(xdut.comp) v(xdut.xanalog.outp) v(xdut.xanalog.outm)
+ v(xdut.xanalog.xlatch.ck) v(xdut.xanalog.xlatch.ckb) v(xdut.xanalog.xlatch.gp) v(xdut.xanalog.xlatch.gm)
+ v(xdut.xanalog.xlatch.tail) v(xdut.xanalog.xlatch.di1) v(xdut.xanalog.xlatch.di2)
+ v(xdut.xanalog.xlatch.a1) v(xdut.xanalog.xlatch.a2) v(xdut.xanalog.xlatch.b1) v(xdut.xanalog.xlatch.b2)
+ v(xdut.xanalog.xlatch.q) v(xdut.xanalog.xlatch.qb)
tran 10n 214.5u 0 10n

* 1.8 V device stress in averaging mode: widest spread among the latch's nets after MODE rises
let hi = v(vddl)
let lo = 0*v(vddl)
foreach net xdut.cmp_clk xdut.comp xdut.xanalog.outp xdut.xanalog.outm xdut.xanalog.xlatch.ck xdut.xanalog.xlatch.ckb xdut.xanalog.xlatch.gp xdut.xanalog.xlatch.gm xdut.xanalog.xlatch.tail xdut.xanalog.xlatch.di1 xdut.xanalog.xlatch.di2 xdut.xanalog.xlatch.a1 xdut.xanalog.xlatch.a2 xdut.xanalog.xlatch.b1 xdut.xanalog.xlatch.b2 xdut.xanalog.xlatch.q xdut.xanalog.xlatch.qb
  let hi = (hi + v($net) + abs(hi - v($net)))/2
  let lo = (lo + v($net) - abs(lo - v($net)))/2
end
let spread = (hi - lo)*(time gt 21.5u)
let max_v18_v = vecmax(spread)
print max_v18_v

let ix = i(vmx)
let iy = i(vmy)
let ibias = i(vmb)
let iout = i(vmeas)
let ivdda = i(vdda)
let ivddl = i(vddl)
let vdda_v = v(vdda)
let vddl_v = v(vddl)
let done_level = v(done)
let mode_level = v(mode)
let avg_level = v(xdut.avg)
let hold_level = v(xdut.hold)
let d_level = v(xdut.d)
let chop_level = v(xdut.chop)
let vint = v(xdut.xanalog.vint) - v(vmid)
let vsum = v(xdut.xanalog.sum) - v(vmid)
let vcref = v(cref)
linearize ix iy ibias iout ivdda ivddl vdda_v vddl_v done_level mode_level avg_level hold_level d_level chop_level vint vsum vcref
wrdata average.txt ix iy ibias iout ivdda ivddl vdda_v vddl_v done_level mode_level avg_level hold_level d_level chop_level vint vsum vcref
.endc
.end

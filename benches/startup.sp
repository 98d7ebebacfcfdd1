* zarwatt start-up: offset in reset, calibration by zw_logic, offset after trim
.include ../spice/zarwatt.spice
.include sources.sp
.model zw_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zw_logic.vvp"]

* 1 MHz clock, rising at each whole microsecond, 2 ns edges from a 500 Ohm pin driver
vclk clkd 0 pulse(0 {vddl} 1u 2n 2n 498n 1u)
rclk clkd clk 500
* reset released 50 ns after a rising edge, the slowest alignment for the synchroniser
vrst rstd 0 pwl(0 0 2.05u 0 2.052u {vddl})
rrst rstd rst_n 500

* output latch from a known state: a failed operating point leaves it metastable
.ic v(xdut.xanalog.xlatch.q)=0

* averaging controls from 500 Ohm pin drivers: instantaneous mode, shortest window
.param mode=0 win=0
vmode moded 0 {vddl*mode}
vwin1 win1d 0 {vddl*floor(win/2)}
vwin0 win0d 0 {vddl*(win-2*floor(win/2))}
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

.control
set wr_singlescale
set wr_vecnames
save i(vmeas) v(xdut.xanalog.sense) v(vmid) v(clk) v(rst_n) v(done) v(saturated) v(vddl)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
+ v(xdut.cmp_clk) v(xdut.comp) v(xdut.xanalog.outp) v(xdut.xanalog.outm)
+ v(mode) v(xdut.avg) v(xdut.hold) v(xdut.d) v(xdut.chop)
+ v(xdut.xanalog.xlatch.ck) v(xdut.xanalog.xlatch.ckb) v(xdut.xanalog.xlatch.gp) v(xdut.xanalog.xlatch.gm)
+ v(xdut.xanalog.xlatch.tail) v(xdut.xanalog.xlatch.di1) v(xdut.xanalog.xlatch.di2)
+ v(xdut.xanalog.xlatch.a1) v(xdut.xanalog.xlatch.a2) v(xdut.xanalog.xlatch.b1) v(xdut.xanalog.xlatch.b2)
+ v(xdut.xanalog.xlatch.q) v(xdut.xanalog.xlatch.qb)
tran 10n 16u 0 10n

* offset in reset: code 100000, output on IOUT
meas tran before avg i(vmeas) from=1.5u to=2u

* calibration time, reset release to done
let half_rail = v(vddl)[0]/2
meas tran released when v(rst_n)=half_rail rise=1
meas tran finished when v(done)=half_rail rise=1
let cal_time_us = (finished - released)*1e6

* offset after trim, from 1.5 us after done
let settle_from = finished + 1.5u
let settle_to = finished + 2u
meas tran after avg i(vmeas) from=settle_from to=settle_to

* trim code and saturation flag at the end
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  if v(xdut.trim$bit)[length(v(vddl))-1] gt half_rail
    let trim_code = trim_code + weight
  end
  let weight = 2*weight
end
let saturated_flag = 0
if v(saturated)[length(v(vddl))-1] gt half_rail
  let saturated_flag = 1
end

* 1.8 V device stress: widest spread among the latch's nets at any instant
let hi = v(vddl)
let lo = 0*v(vddl)
foreach net xdut.cmp_clk xdut.comp xdut.xanalog.outp xdut.xanalog.outm xdut.xanalog.xlatch.ck xdut.xanalog.xlatch.ckb xdut.xanalog.xlatch.gp xdut.xanalog.xlatch.gm xdut.xanalog.xlatch.tail xdut.xanalog.xlatch.di1 xdut.xanalog.xlatch.di2 xdut.xanalog.xlatch.a1 xdut.xanalog.xlatch.a2 xdut.xanalog.xlatch.b1 xdut.xanalog.xlatch.b2 xdut.xanalog.xlatch.q xdut.xanalog.xlatch.qb
  let hi = (hi + v($net) + abs(hi - v($net)))/2
  let lo = (lo + v($net) - abs(lo - v($net)))/2
end
let max_v18_v = vecmax(hi - lo)

let offset_before_na = abs(before)*1e9
let offset_after_na = abs(after)*1e9
* waveforms for the calibration plot
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight*(v(xdut.trim$bit) gt half_rail)
  let weight = 2*weight
end
let sense_mv = (v(xdut.xanalog.sense) - v(vmid))*1e3
let iout = i(vmeas)
let comparator_clock = v(xdut.cmp_clk)
let decision = v(xdut.comp)
let done_level = v(done)
* averaging controls as the logic drives them, held off in instantaneous mode
let mode_level = v(mode)
let avg_level = v(xdut.avg)
let hold_level = v(xdut.hold)
let d_level = v(xdut.d)
let chop_level = v(xdut.chop)
wrdata startup.txt code sense_mv comparator_clock decision done_level iout mode_level avg_level hold_level d_level chop_level

print cal_time_us offset_before_na offset_after_na trim_code saturated_flag max_v18_v
.endc
.end

* comparator: preamp and latch, trip point, gain, decision time, currents, 1.8 V stress;
* then averaging mode: decisions on vint, decision time and current

.param dv=0 dstep=0 enstart=1 enrise=1 avgv=0 va=0

* supplies, preamp pins on their own for current
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vpa vdda pvdda 0
vpl vddl pvddl 0

* bias
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias

* reference through 1 kOhm, sense through the 50 kOhm sense resistor
* dstep toggles the sense level around dv every clock cycle, 100 ns after clk falls
vmid mid 0 {vdd/2}
rmid mid inm 1k
vsen sen 0 pulse({vdd/2+dv-dstep} {vdd/2+dv+dstep} 1.1u 5n 5n 995n 2u) ac 1
rsen sen inp 50k

* vint, toggling va around VMID at each falling clock edge, from the integrator through 1 kOhm
* Ramps of 200 ns, 3 V/us for 0.6 V: the integrator's vint moves at 0.45 V/us at most, and
* 2.5 V/us in the sum node's dip at a reference edge. A 5 ns step coupled through the pair's
* gate-drain capacitance and put the latch's input 70 mV above VDDL at ff_hot.
vvin vinr 0 pulse({vdd/2-va} {vdd/2+va} 1u 200n 200n 800n 2u)
rvin vinr vint 1k

* avg at VDDA level
vavg avgr 0 {avgv*vdd}
vavgb avgbr 0 {(1-avgv)*vdd}
ravg avgr avg 1k
ravgb avgbr avgb 1k

* cal at VDDA level
ven enr 0 pulse({enstart*vdd} {vdd} {enrise} 5n 5n 1 2)
venb enbr 0 pulse({(1-enstart)*vdd} 0 {enrise} 5n 5n 1 2)
ren enr en 1k
renb enbr enb 1k

* 1 MHz comparator clock, low at t = 0 so the latch starts in precharge
vclk clkr 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clkr clk 200

xp pvdda pvddl 0 vbn vcn en enb avg avgb inp vint inm outp outm zw_preamp
xl vddl 0 clk outp outm comp zw_latch

* next stage: SAR flip-flop input and route
cload comp 0 20f

* Default tolerances let the latch decide within one step and got decisions wrong for inputs
* up to 30 mV (0.7 mV at ff_hot with trtol alone). These agree with a 0.02 ns fixed step.
.option trtol=1 reltol=1e-4

* output latch starts low, since a failed operating point leaves it metastable
.ic v(xl.q)=0

.control
set num_threads=1

* trip point: bisection on dv, three decisions a step, the last one read
set lo = -8e-3
set hi = 8e-3
alterparam dv = $lo
reset
tran 1n 2.9u
let below = v(comp)[length(v(comp))-1]
set below = $&below
alterparam dv = $hi
reset
tran 1n 2.9u
let above = v(comp)[length(v(comp))-1]
let half = v(vddl)[0]/2
if ($below > half) | (above < half)
  echo "error: trip point outside +-8 mV"
  quit 1
end
repeat 14
  let mid = ($lo + $hi)/2
  set mv = $&mid
  alterparam dv = $mv
  reset
  tran 1n 2.9u
  let vcomp = v(comp)[length(v(comp))-1]
  let half = v(vddl)[0]/2
  if vcomp > half
    set hi = $mv
  else
    set lo = $mv
  end
end
let trip = ($lo + $hi)/2
set trip = $&trip
let trip_mv = trip*1000
echo "trip_mv = $&trip_mv"

* preamp gain at the trip point
let dvlow = $trip - 1e-3
set dvlow = $&dvlow
alterparam dv = $dvlow
reset
op
let vo1 = v(outp) - v(outm)
let vi1 = v(inp) - v(inm)
set vo1 = $&vo1
set vi1 = $&vi1
let dvhigh = $trip + 1e-3
set dvhigh = $&dvhigh
alterparam dv = $dvhigh
reset
op
let gain = (v(outp) - v(outm) - $vo1)/(v(inp) - v(inm) - $vi1)
echo "gain = $&gain"
let outcm = (v(outp) + v(outm))/2
echo "out_cm_v = $&outcm"
let cs = v(xp.cs)
echo "tail_node_v = $&cs"

* input capacitance that the sense node sees
ac lin 1 100k 100k
let iin = (v(sen) - v(inp))/50e3
let cin_pf = 1e12*imag(iin/v(inp))/(2*pi*100e3)
echo "cin_pf = $&cin_pf"

* sequence: enable low until 4 us, then sense toggling 2 mV around the trip point
alterparam dv = $trip
alterparam dstep = 2e-3
alterparam enstart = 0
alterparam enrise = 4u
reset
tran 0.5n 9u
let ipre = vpl#branch + vpa#branch
meas tran off_avg avg ipre from=3u to=4u
meas tran on_avg avg ipre from=7u to=9u
let preamp_off_na = off_avg*1e9
let preamp_ua = on_avg*1e6
echo "preamp_ua = $&preamp_ua"
echo "preamp_off_na = $&preamp_off_na"

* decision time at a rising and a falling decision
let half = v(vddl)[0]/2
meas tran drise trig v(clk) val=$&half rise=8 targ v(comp) val=$&half rise=1 td=7.4u
meas tran dfall trig v(clk) val=$&half rise=9 targ v(comp) val=$&half fall=1 td=8.4u
let decide_ns = 1e9*((drise + dfall + abs(drise - dfall))/2)
echo "decide_ns = $&decide_ns"

* settling to 1 % after the 4 mV step at 7.1 us, at the output and at the pair's gates
* The 50 kOhm source into the pair's gates sets most of it; settle_preamp_ns is the lag
* of the output behind the gates.
let vod = v(outp) - v(outm)
meas tran vod0 find vod at=7.1u
meas tran vod1 find vod at=7.49u
let v99 = vod1 - 0.01*(vod1 - vod0)
meas tran t99 when vod=$&v99 rise=last from=7.1u to=7.49u
let settle_ns = (t99 - 7.1u)*1e9
echo "settle_ns = $&settle_ns"
let vid = v(inp) - v(inm)
meas tran vid0 find vid at=7.1u
meas tran vid1 find vid at=7.49u
let u99 = vid1 - 0.01*(vid1 - vid0)
meas tran tin99 when vid=$&u99 rise=last from=7.1u to=7.49u
let settle_preamp_ns = (t99 - tin99)*1e9
echo "settle_preamp_ns = $&settle_preamp_ns"

* bound on 1.8 V device stress: widest spread among the nets of the latch
let hi = v(vddl)
let lo = 0*v(vddl)
foreach net clk outp outm comp xl.ck xl.ckb xl.gp xl.gm xl.tail xl.di1 xl.di2 xl.a1 xl.a2 xl.b1 xl.b2 xl.q xl.qb
  let hi = (hi + v($net) + abs(hi - v($net)))/2
  let lo = (lo + v($net) - abs(lo - v($net)))/2
end
let max_v18_v = vecmax(hi - lo)
echo "max_v18_v = $&max_v18_v"

* averaging: cal low, avg high, vint 300 mV and then 5 mV either side of VMID, decided at
* clock rises 1.5, 2.5, 3.5 and 4.5 us, 500 ns after each step
alterparam dv = 0
alterparam dstep = 0
alterparam enstart = 0
alterparam enrise = 1
alterparam avgv = 1
set errors = 0
set decide = 0
set stress = 0
set preamp_avg = 0
foreach amp 0.3 0.005
  alterparam va = $amp
  reset
  tran 0.5n 5u
  let half = v(vddl)[0]/2
  * expected: high, low, high, low
  meas tran c1 find v(comp) at=1.95u
  meas tran c2 find v(comp) at=2.95u
  meas tran c3 find v(comp) at=3.95u
  meas tran c4 find v(comp) at=4.95u
  let nerr = $errors + (c1 lt half) + (c2 gt half) + (c3 lt half) + (c4 gt half)
  set errors = "$&nerr"
  meas tran t2 trig v(clk) val=$&half rise=2 targ v(comp) val=$&half rise=1 td=1.4u
  meas tran t3 trig v(clk) val=$&half rise=3 targ v(comp) val=$&half fall=1 td=2.4u
  meas tran t4 trig v(clk) val=$&half rise=4 targ v(comp) val=$&half rise=1 td=3.4u
  meas tran t5 trig v(clk) val=$&half rise=5 targ v(comp) val=$&half fall=1 td=4.4u
  let worst = max(1e9*max(max(t2, t3), max(t4, t5)), $decide)
  set decide = "$&worst"
  let ipre = vpl#branch + vpa#branch
  meas tran avg_on avg ipre from=1u to=5u
  let iavg = max(avg_on*1e6, $preamp_avg)
  set preamp_avg = "$&iavg"
  let hi = v(vddl)
  let lo = 0*v(vddl)
  foreach net clk outp outm comp xl.ck xl.ckb xl.gp xl.gm xl.tail xl.di1 xl.di2 xl.a1 xl.a2 xl.b1 xl.b2 xl.q xl.qb
    let hi = (hi + v($net) + abs(hi - v($net)))/2
    let lo = (lo + v($net) - abs(lo - v($net)))/2
  end
  let worst_stress = max(vecmax(hi - lo), $stress)
  set stress = "$&worst_stress"
end
* output common mode in averaging mode, vint at VMID, against out_cm_v of calibration
alterparam va = 0
reset
op
let outcm_avg = (v(outp) + v(outm))/2
echo "out_cm_avg_v = $&outcm_avg"
echo "avg_errors = $errors"
echo "avg_decide_ns = $decide"
echo "preamp_avg_ua = $preamp_avg"
echo "max_v18_avg_v = $stress"
.endc
.end

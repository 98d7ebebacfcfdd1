* zw_trimdac and zw_lshift: 64-code sweep, half-LSB cell, output resistance
.param tstep=1u

* Gear integration: with trapezoidal, a 5 V gate edge leaves a false gate current
* that decays over microseconds and reads as up to 100 nA at ocore.
.option method=gear

* supplies, DAC and level shifters on sources of their own
vdda vdda 0 {vdd}
vdac vdac 0 {vdd}
vdls vdls 0 {vdd}
vddl vddl 0 {vddl}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias

* binary counter, one code a step, 5 ns edges through 1 kOhm
vt0 st0 0 pulse(0 {vddl} {1*tstep} 5e-9 5e-9 {1*tstep-5e-9} {2*tstep})
vt1 st1 0 pulse(0 {vddl} {2*tstep} 5e-9 5e-9 {2*tstep-5e-9} {4*tstep})
vt2 st2 0 pulse(0 {vddl} {4*tstep} 5e-9 5e-9 {4*tstep-5e-9} {8*tstep})
vt3 st3 0 pulse(0 {vddl} {8*tstep} 5e-9 5e-9 {8*tstep-5e-9} {16*tstep})
vt4 st4 0 pulse(0 {vddl} {16*tstep} 5e-9 5e-9 {16*tstep-5e-9} {32*tstep})
vt5 st5 0 pulse(0 {vddl} {32*tstep} 5e-9 5e-9 {32*tstep-5e-9} {64*tstep})
vth sth 0 pulse(0 {vddl} {64*tstep} 5e-9 5e-9 {2*tstep-5e-9} {200*tstep})
rt0 st0 l0 1k
rt1 st1 l1 1k
rt2 st2 l2 1k
rt3 st3 l3 1k
rt4 st4 l4 1k
rt5 st5 l5 1k
rth sth lh 1k

* level shifters (the one for cal is not needed here)
xl0 vdls vddl 0 l0 t0 t0b zw_lshift
xl1 vdls vddl 0 l1 t1 t1b zw_lshift
xl2 vdls vddl 0 l2 t2 t2b zw_lshift
xl3 vdls vddl 0 l3 t3 t3b zw_lshift
xl4 vdls vddl 0 l4 t4 t4b zw_lshift
xl5 vdls vddl 0 l5 t5 t5b zw_lshift
xlh vdls vddl 0 lh half halfb zw_lshift

* ocore held at mid-rail, moved by +-0.2 V after the sweep
vocore ocore 0 pwl(0 {vdd/2} {66*tstep} {vdd/2} {66*tstep+5e-9} {vdd/2+0.2} {68*tstep} {vdd/2+0.2} {68*tstep+5e-9} {vdd/2-0.2})
xd vdac 0 vbn vcn vbp vcp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b half halfb ocore zw_trimdac

.control
save i(vocore) i(vdac) i(vdls) i(vddl) v(l0) v(t0) v(vdda) v(vddl)
tran 5n 70u 0 20n

* step k ends at (k+1) us; sample 100 ns before the next edge
let code = vector(64)
let idac = vector(70)
let isup = vector(64)
let k = 0
while k < 70
  let tk = (k + 1) * 1u - 100n
  meas tran itmp find i(vocore) at=$&tk
  let idac[k] = itmp
  if k < 64
    let tlo = k * 1u + 200n
    meas tran stmp avg i(vdac) from=$&tlo to=$&tk
    let isup[k] = -stmp
  end
  let k = k + 1
end

* best-fit line over the 64 codes
let y = idac[0,63]
let ym = mean(y)
let xm = mean(code)
let slope = mean((code - xm) * (y - ym)) / mean((code - xm) * (code - xm))
let fit = ym + slope * (code - xm)
let lsb_na = slope * 1e9
let offset_na = ym * 1e9
let inl_lsb = vecmax(abs(y - fit)) / slope
let steps = idac[1,63] - idac[0,62]
let dnl_lsb = vecmax(abs(steps / slope - 1))
let code0_na = idac[0] * 1e9
let code63_na = idac[63] * 1e9
let ideal_err_lsb = vecmax(abs(y - (code - 31.5) * 40n)) / 40n

* half cell at codes 0 and 1
let half_na = ((idac[64] - idac[0]) + (idac[65] - idac[1])) / 2 * 1e9
let dac_supply_ua = vecmax(isup) * 1e6

* output resistance from the +-0.2 V moves at codes 2 to 5
let dip = ((idac[66] - idac[2]) + (idac[67] - idac[3])) / 2
let dim = ((idac[68] - idac[4]) + (idac[69] - idac[5])) / 2
let rout_mohm = 0.4 / abs(dip - dim) / 1e6

* level shifter static current, all inputs low and all high
let ils = -(i(vdls) + i(vddl))
meas tran ilow avg ils from=0.2u to=0.9u
meas tran ihigh avg ils from=63.2u to=63.9u
let lshift_static_na = max(ilow, ihigh) / 7 * 1e9

* level shifter delay on t0, both edges
meas tran va find v(vdda) at=0
meas tran vl find v(vddl) at=0
let vah = va / 2
let vlh = vl / 2
meas tran tdr trig v(l0) val=$&vlh rise=1 targ v(t0) val=$&vah rise=1
meas tran tdf trig v(l0) val=$&vlh fall=1 targ v(t0) val=$&vah fall=1
let lshift_delay_ns = max(tdr, tdf) * 1e9

echo "lsb_na = $&lsb_na"
echo "offset_na = $&offset_na"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "ideal_err_lsb = $&ideal_err_lsb"
echo "code0_na = $&code0_na"
echo "code63_na = $&code63_na"
echo "half_na = $&half_na"
echo "dac_supply_ua = $&dac_supply_ua"
echo "rout_mohm = $&rout_mohm"
echo "lshift_delay_ns = $&lshift_delay_ns"
echo "lshift_static_na = $&lshift_static_na"
.endc
.end

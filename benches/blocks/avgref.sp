* zw_avgref: Iref up and down in both chop states, ratio to IBIAS, supply current, charge per edge

.param dv=0

* supplies, the block's VDDA on its own for current
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vpa vdda avdda 0

* bias from the IBIAS pin
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias

* sum node held at VMID + dv through 100 Ohm; i(vsum) is the current into sum
vsum sumr 0 {vdd/2+dv}
rsum sum sumr 100
* VMID, where the idle side runs, from an outside buffer through 200 Ohm
vmid vmidr 0 {vdd/2}
rmid vmidr vmid 200
cmid vmid 0 10p

* controls from the logic rail through the level shifters, 1 kOhm and 2 ns edges
* en at 1 us; d high 3-5 us and 9-11 us; chop high from 7 us
ven enl 0 pwl(0 0 1u 0 1.002u {vddl})
vd dl 0 pwl(0 0 3u 0 3.002u {vddl} 5u {vddl} 5.002u 0 9u 0 9.002u {vddl} 11u {vddl} 11.002u 0)
vch chl 0 pwl(0 0 7u 0 7.002u {vddl})
ren enl enr 1k
rd dl dr 1k
rch chl chr 1k
xlen vdda vddl 0 enr en enb zw_lshift
xld vdda vddl 0 dr d db zw_lshift
xlch vdda vddl 0 chr chop chopb zw_lshift

xr avdda 0 vbn vcn vbp vcp sum vmid en enb d db chop chopb zw_avgref

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsum) i(vpa) v(sum)
set runs = 0
foreach level 0 0.05 -0.05
  alterparam dv = $level
  reset
  tran 1n 13u 0 2n

  * settled windows: up chop low, down chop low, up again, up chop high, down chop high, up again
  meas tran up0 avg i(vsum) from=2.4u to=2.9u
  meas tran dn0 avg i(vsum) from=4.4u to=4.9u
  meas tran up0b avg i(vsum) from=6.4u to=6.9u
  meas tran up1 avg i(vsum) from=8.4u to=8.9u
  meas tran dn1 avg i(vsum) from=10.4u to=10.9u
  meas tran up1b avg i(vsum) from=12.4u to=12.9u

  * charge that each edge adds beyond the settled currents, 0.1 us before to 0.9 us after
  meas tran qr0 integ i(vsum) from=2.9u to=3.9u
  meas tran qf0 integ i(vsum) from=4.9u to=5.9u
  meas tran qc integ i(vsum) from=6.9u to=7.9u
  meas tran qr1 integ i(vsum) from=8.9u to=9.9u
  meas tran qf1 integ i(vsum) from=10.9u to=11.9u
  let q_rise0 = (qr0 - 0.1u*up0 - 0.9u*dn0)*1e15
  let q_fall0 = (qf0 - 0.1u*dn0 - 0.9u*up0b)*1e15
  let q_chop = (qc - 0.1u*up0b - 0.9u*up1)*1e15
  let q_rise1 = (qr1 - 0.1u*up1 - 0.9u*dn1)*1e15
  let q_fall1 = (qf1 - 0.1u*dn1 - 0.9u*up1b)*1e15

  * supply current of the block: en low, d low, d high
  meas tran ioff avg i(vpa) from=0.5u to=0.95u
  meas tran ilow avg i(vpa) from=2.4u to=2.9u
  meas tran ihigh avg i(vpa) from=4.4u to=4.9u

  let iref_up_ua = 1e6*(up0 + up1)/2
  let iref_down_ua = -1e6*(dn0 + dn1)/2
  let asym0_pct = 100*(up0 + dn0)/((up0 - dn0)/2)
  let asym1_pct = 100*(up1 + dn1)/((up1 - dn1)/2)
  let chopped_asym_pct = 100*((up0 + up1)/2 + (dn0 + dn1)/2)/((iref_up_ua + iref_down_ua)/2e6)
  let ratio = (iref_up_ua + iref_down_ua)/2/10
  let gain_error_pct = 100*(ratio/1.25 - 1)
  let vdda_on_ua = 1e6*(ilow + ihigh)/2
  let vdda_dlow_ua = 1e6*ilow
  let vdda_dhigh_ua = 1e6*ihigh
  let vdda_off_na = 1e9*ioff
  * a late edge moves charge from one state to the next; a pair of edges keeps only what the
  * switches inject and the idle nodes take back
  let q_pair_chop_low_fc = q_rise0 + q_fall0
  let q_pair_chop_high_fc = q_rise1 + q_fall1
  let q_edge_fc = max(max(max(abs(q_rise0), abs(q_fall0)), max(abs(q_rise1), abs(q_fall1))), abs(q_chop))

  if $runs = 0
    echo "iref_up_ua = $&iref_up_ua"
    echo "iref_down_ua = $&iref_down_ua"
    echo "asym_chop_low_pct = $&asym0_pct"
    echo "asym_chop_high_pct = $&asym1_pct"
    echo "chopped_asym_pct = $&chopped_asym_pct"
    echo "ratio = $&ratio"
    echo "gain_error_pct = $&gain_error_pct"
    echo "vdda_on_ua = $&vdda_on_ua"
    echo "vdda_dlow_ua = $&vdda_dlow_ua"
    echo "vdda_dhigh_ua = $&vdda_dhigh_ua"
    echo "vdda_off_na = $&vdda_off_na"
    echo "q_rise_chop_low_fc = $&q_rise0"
    echo "q_fall_chop_low_fc = $&q_fall0"
    echo "q_rise_chop_high_fc = $&q_rise1"
    echo "q_fall_chop_high_fc = $&q_fall1"
    echo "q_chop_fc = $&q_chop"
    echo "q_edge_fc = $&q_edge_fc"
    echo "q_pair_chop_low_fc = $&q_pair_chop_low_fc"
    echo "q_pair_chop_high_fc = $&q_pair_chop_high_fc"
    set base_up = "$&iref_up_ua"
    set base_down = "$&iref_down_ua"
  else
    * sum node 50 mV off VMID
    let shift_up_pct = 100*(iref_up_ua/$base_up - 1)
    let shift_down_pct = 100*(iref_down_ua/$base_down - 1)
    if $runs = 1
      echo "sum_hi_up_pct = $&shift_up_pct"
      echo "sum_hi_down_pct = $&shift_down_pct"
    else
      echo "sum_lo_up_pct = $&shift_up_pct"
      echo "sum_lo_down_pct = $&shift_down_pct"
    end
  end
  let next = $runs + 1
  set runs = "$&next"
end
.endc
.end

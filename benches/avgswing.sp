* avgswing: zw_avgint swing, sum-node excursion, overload clamp and recovery, block currents

* Gear integration, because trapezoidal leaves a false gate current that decays
* over microseconds after each 5 V gate edge.
.option method=gear

* Timeline, clock rising at every whole microsecond:
*   0-3 us    en low, hold high: off current
*   3-6 us    en high, hold high
*   6-8 us    hold low, zero input: quiescent current
*   8.5-14    Iout = -6 uA; d high for 1.5 cycles from a falling edge, then low 4 cycles
*   14-15     hold high
*   15.5-18   Iout = 10 uA: d low for 1.5 cycles (22.5 uA in), then d high for a cycle
*   18-19     hold high
*   19.5-22   Iout = -10 uA: d high for 1.5 cycles (22.5 uA out), then d low for a cycle
*   22-23     hold high
*   23-60     the loop closed through the preamp and latch: zero input, then a burst of
*             Iout = 20 uA (twice full scale) for 10 cycles from 30 us, then zero input again
* Iout and the pattern reference are bench currents into kit mirrors, so they keep a real
* compliance at the sum node and real edges.

* supplies, the block's VDDA through its own ammeter
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vpa vdda avdda 0

* IBIAS from a high-impedance source
ibias vdda ibs 10u
rbias vdda ibs 10g
vmb ibs vbn 0
xb vdda 0 vbn vcn vbp vcp zw_bias

* VMID from an outside buffer, 200 Ohm
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 200
cmid vmid 0 10p

* en and hold from the logic rail through level shifters
ven enl 0 pwl(0 0 3u 0 3.005u {vddl})
vhold holdl 0 pwl(0 {vddl} 6u {vddl} 6.005u 0 14u 0 14.005u {vddl} 15u {vddl} 15.005u 0
+ 18u 0 18.005u {vddl} 19u {vddl} 19.005u 0 22u 0 22.005u {vddl} 23u {vddl} 23.005u 0)
ren enl enl2 1k
rhold holdl holdl2 1k
xlen vdda vddl 0 enl2 en enb zw_lshift
xlhold vdda vddl 0 holdl2 hold holdb zw_lshift

xdut avdda 0 vbn vcn vbp vcp vmid sum vint en enb hold holdb zw_avgint

* core output: PMOS and NMOS bench mirrors, 15 uA each plus and minus Iout/2,
* 20 MOhm and 0.5 pF to VMID, through the avg gate of zw_steer into the sum node
* iout in amperes as a PWL voltage, 1 V per uA
vio iout 0 pwl(0 0 8.5u 0 8.51u -6 14u -6 14.01u 0
+ 15.5u 0 15.51u 10 18u 10 18.01u 0 19.5u 0 19.51u -10 22u -10 22.01u 0
+ 30u 0 30.01u 20 40u 20 40.01u 0)
bcp cpd 0 i = 1e-6*(15 + v(iout)/2)
xcpd cpd cpd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcpo ocore cpd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
bcn 0 cnd i = 1e-6*(15 - v(iout)/2)
xcnd cnd cnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcno ocore cnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
rcore ocore vmid 20meg
ccore ocore vmid 0.5p
xgn ocore vdda sumc 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xgp ocore 0 sumc vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* ammeter of the core feed, positive into sum
vicore sumc sum 0

* reference: d high takes 12.5 uA out of the sum node, d low puts it in, each side on a
* 0.5 uA pedestal; the pattern r (+1 d high, -1 d low, 0 off) until 23 us, the loop's d after
vr rpat 0 pwl(0 0 8.5u 0 8.51u 1 10u 1 10.01u -1 14u -1 14.01u 0
+ 15.5u 0 15.51u -1 17u -1 17.01u 1 18u 1 18.01u 0 19.5u 0 19.51u 1 21u 1 21.01u -1 22u -1 22.01u 0)
bsel dsel 0 v = time < 23u ? (v(rpat) + 1)/2 : v(dloop)
bsel0 act 0 v = time < 23u ? abs(v(rpat)) : 1
brp rpd 0 i = 1e-6*(0.5 + 12.5*v(act)*(1 - v(dsel)))
xrpd rpd rpd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrpo sum rpd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
brn 0 rnd i = 1e-6*(0.5 + 12.5*v(act)*v(dsel))
xrnd rnd rnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrno sum rnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwsum sum 0 0.1p

* vint through the input selector to the preamp and the latch
xsn vint vdda pin 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp vint 0 pin vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvint vint 0 0.1p
* the preamp in averaging mode, its own selector on vint
xp vdda vddl 0 vbn vcn 0 vdda en enb vmid pin vmid outp outm zw_preamp
xl vddl 0 cmpclk outp outm comp zw_latch
ccomp comp 0 20f

* 1 MHz clock on the logic rail; the comparator fires at its falling edge
vclk clkr 0 pulse(0 {vddl} 0 5n 5n 495n 1u)
rclk clkr clk 200
vcclk cclkr 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rcclk cclkr cmpclk 200

* bench logic: d at each rising clock edge is the inverse of comp, 10 ns edges
aclk [clk] [dclk] tologic
acmp [comp] [dcomp] tologic
aff dcomp dclk NULL NULL dq dqb dff
adac [dqb] [dloop] toanalog
.model tologic adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model dff d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
* the output latch starts low, since a failed operating point leaves it metastable
.ic v(xl.q)=0

.control
set num_threads=1
save v(vint) v(sum) v(vmid) v(dloop) v(iout) v(vdda) vpa#branch vicore#branch
tran 2n 60u 0 2n

* block currents
let ia = vpa#branch
meas tran ioff avg ia from=2u to=3u
meas tran iq avg ia from=7u to=8u
let off_ua = ioff*1e6
let quiescent_ua = iq*1e6
echo "off_ua = $&off_ua"
echo "quiescent_ua = $&quiescent_ua"

* parked while off: sum near VMID, vint near sum
let ds = v(sum) - v(vmid)
let dv = v(vint) - v(vmid)
meas tran offsum find ds at=2.9u
meas tran offvint find dv at=2.9u
let off_sum_mv = offsum*1000
let off_vint_mv = offvint*1000
echo "off_sum_mv = $&off_sum_mv"
echo "off_vint_mv = $&off_vint_mv"

* hold release: charge left on Cint by the switch, zero input
let dc = v(vint) - v(sum)
meas tran dch0 find dc at=5.9u
meas tran dch1 find dc at=6.5u
let hold_release_mv = 1000*(dch1 - dch0)
echo "hold_release_mv = $&hold_release_mv"

* swing of the pattern cases, relative to VMID
meas tran vhi max dv from=8u to=22u
meas tran vlo min dv from=8u to=22u
let vint_high_mv = vhi*1000
let vint_low_mv = vlo*1000
echo "vint_high_mv = $&vint_high_mv"
echo "vint_low_mv = $&vint_low_mv"
* -6 uA case alone
meas tran v6hi max dv from=8u to=14u
let vint_high_6ua_mv = v6hi*1000
echo "vint_high_6ua_mv = $&vint_high_6ua_mv"

* worst sum-node excursion within full scale: the pattern cases, hold edges left out, and
* the closed loop before the burst
let as = abs(ds)
meas tran sx1 max as from=8.5u to=14u
meas tran sx2 max as from=15.5u to=18u
meas tran sx3 max as from=19.5u to=22u
meas tran sx4 max as from=23.5u to=30u
let sxa = (sx1 + sx2 + abs(sx1 - sx2))/2
let sxb = (sx3 + sx4 + abs(sx3 - sx4))/2
let sum_excursion_mv = 1000*(sxa + sxb + abs(sxa - sxb))/2
echo "sum_excursion_mv = $&sum_excursion_mv"

* the closed loop and the burst, for measure_integrator.py overload
set wr_singlescale
set wr_vecnames
meas tran vdda_read avg v(vdda) from=23u to=60u
echo "vdda = $&vdda_read" > swing_values.txt
echo "balance_start = 25e-6" >> swing_values.txt
echo "burst_start = 30e-6" >> swing_values.txt
echo "burst_stop = 40e-6" >> swing_values.txt
echo "record_stop = 60e-6" >> swing_values.txt
let icore = vicore#branch
linearize v(vint) v(sum) v(vmid) icore
let vint = v(vint)
let sum = v(sum)
let vmid = v(vmid)
wrdata swing.txt vint sum vmid icore
.endc
.end

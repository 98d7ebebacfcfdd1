* zw_steer: run, calibration and averaging paths, sense resistor, gate resistance and leakage

* Gear integration, because trapezoidal leaves a false gate current that decays
* over microseconds after each 5 V gate edge.
.option method=gear

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vmid vmid 0 {vdd/2}

* cal and avg from the logic rail through level shifters: cal high 5-10 us, avg high 15-20 us
vcal scal 0 pulse(0 {vddl} 5u 5e-9 5e-9 5u 100u)
rcal scal lc 1k
xl vdda vddl 0 lc cal calb zw_lshift
vavg savg 0 pulse(0 {vddl} 15u 5e-9 5e-9 5u 100u)
ravg savg la 1k
xla vdda vddl 0 la avg avgb zw_lshift

* ocore fed by 1 uA with 10 MOhm beside it
iin vmid ocore 1u
rpar ocore vmid 10meg
xs vdda 0 ocore iout sense sum vmid cal calb avg avgb zw_steer

* run load, 2 kOhm res_high_po and 1 pF to mid-rail
vprobe iout iload 0
xrl iload vmid 0 sky130_fd_pr__res_high_po w=1 l=5
cl iout vmid 1p

* sum node held at VMID, as the integrator's amplifier does, through 100 Ohm
vsum sumr vmid 0
rsum sum sumr 100

.control
save v(ocore) v(iout) v(sense) v(sum) v(vmid) v(lc) v(la) v(vddl) i(vprobe) i(vsum)
tran 2n 25u 0 10n

* run, calibration, run, averaging, run
meas tran vo1 find v(ocore) at=4.9u
meas tran vi1 find v(iout) at=4.9u
meas tran il1 find i(vprobe) at=4.9u
meas tran ia1 find i(vsum) at=4.9u
meas tran vo2 find v(ocore) at=9.9u
meas tran vs2 find v(sense) at=9.9u
meas tran il2 find i(vprobe) at=9.9u
meas tran ia2 find i(vsum) at=9.9u
meas tran il3 find i(vprobe) at=14.9u
meas tran vo4 find v(ocore) at=19.9u
meas tran va4 find v(sum) at=19.9u
meas tran vs4 find v(sense) at=19.9u
meas tran il4 find i(vprobe) at=19.9u
meas tran ia4 find i(vsum) at=19.9u
meas tran il5 find i(vprobe) at=24.9u
meas tran vm find v(vmid) at=4.9u
meas tran vl find v(vddl) at=4.9u

* current lost on the way, less what the 10 MOhm takes
let isense2 = 1u - il2 - ia2 - (vo2 - vm) / 10meg
let isense4 = (vs4 - vm) / 49.9e3
let lost_run = 1u - il1 - (vo1 - vm) / 10meg
let ron_run_ohm = (vo1 - vi1) / il1
let load_r_kohm = (vi1 - vm) / il1 / 1e3
let sense_r_kohm = (vs2 - vm) / isense2 / 1e3
let ron_cal_ohm = (vo2 - vs2) / isense2
let ron_avg_ohm = (vo4 - va4) / ia4
* leakage into each off path: IOUT in cal and avg, sum in run and cal, sense in avg;
* leak_run_na is all that ocore loses in run mode, as before the averaging gate
let leak_iout_cal_na = il2 * 1e9
let leak_iout_avg_na = il4 * 1e9
let leak_sum_run_na = ia1 * 1e9
let leak_sum_cal_na = ia2 * 1e9
let leak_run_na = lost_run * 1e9
let leak_sense_avg_na = (1u - ia4 - il4 - (vo4 - vm) / 10meg) * 1e9
let leak_na = max(max(max(abs(leak_iout_cal_na), abs(leak_iout_avg_na)), max(abs(leak_sum_run_na), abs(leak_sum_cal_na))), max(abs(leak_run_na), abs(leak_sense_avg_na)))
let rerun_na = (il3 - il1) * 1e9
let rerun_avg_na = (il5 - il1) * 1e9

* sense settling to 1 % of its step, last exit from the band after cal rises
let band = 0.01 * abs(vs2 - vm)
let vlh = vl / 2
let dev = abs(v(sense) - vs2)
meas tran tcal when v(lc)=$&vlh rise=1
meas tran tband when dev=$&band cross=last from=5u to=9.9u
let sense_settle_ns = (tband - tcal) * 1e9

* run path back on IOUT after avg falls, to 1 % of its current
let ib1 = 0.01 * abs(il1)
let devr = abs(i(vprobe) - il1)
meas tran tavg when v(la)=$&vlh fall=1
meas tran trun when devr=$&ib1 cross=last from=20u to=24.9u
let run_settle_ns = (trun - tavg) * 1e9

echo "sense_r_kohm = $&sense_r_kohm"
echo "ron_run_ohm = $&ron_run_ohm"
echo "ron_cal_ohm = $&ron_cal_ohm"
echo "ron_avg_ohm = $&ron_avg_ohm"
echo "load_r_kohm = $&load_r_kohm"
echo "leak_na = $&leak_na"
echo "leak_iout_cal_na = $&leak_iout_cal_na"
echo "leak_iout_avg_na = $&leak_iout_avg_na"
echo "leak_sum_run_na = $&leak_sum_run_na"
echo "leak_sum_cal_na = $&leak_sum_cal_na"
echo "leak_run_na = $&leak_run_na"
echo "leak_sense_avg_na = $&leak_sense_avg_na"
echo "rerun_na = $&rerun_na"
echo "rerun_avg_na = $&rerun_avg_na"
echo "sense_settle_ns = $&sense_settle_ns"
echo "run_settle_ns = $&run_settle_ns"
.endc
.end

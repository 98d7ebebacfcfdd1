* zw_steer: run and calibration paths, sense resistor, gate resistance and leakage

* Gear integration, because trapezoidal leaves a false gate current that decays
* over microseconds after each 5 V gate edge.
.option method=gear

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vmid vmid 0 {vdd/2}

* cal from the logic rail through a level shifter, high from 5 us to 10 us
vcal scal 0 pulse(0 {vddl} 5u 5e-9 5e-9 5u 100u)
rcal scal lc 1k
xl vdda vddl 0 lc cal calb zw_lshift

* ocore fed by 1 uA with 10 MOhm beside it
iin vmid ocore 1u
rpar ocore vmid 10meg
xs vdda 0 ocore iout sense vmid cal calb zw_steer

* run load, 2 kOhm res_high_po and 1 pF to mid-rail
vprobe iout iload 0
xrl iload vmid 0 sky130_fd_pr__res_high_po w=1 l=5
cl iout vmid 1p

.control
save v(ocore) v(iout) v(sense) v(vmid) v(lc) v(vddl) i(vprobe)
tran 2n 15u 0 10n

* run mode before cal, calibration mode, run mode after
meas tran vo1 find v(ocore) at=4.9u
meas tran vi1 find v(iout) at=4.9u
meas tran vs1 find v(sense) at=4.9u
meas tran il1 find i(vprobe) at=4.9u
meas tran vo2 find v(ocore) at=9.9u
meas tran vi2 find v(iout) at=9.9u
meas tran vs2 find v(sense) at=9.9u
meas tran il2 find i(vprobe) at=9.9u
meas tran vo3 find v(ocore) at=14.9u
meas tran il3 find i(vprobe) at=14.9u
meas tran vm find v(vmid) at=4.9u
meas tran vl find v(vddl) at=4.9u

* current lost on the way, less what the 10 MOhm takes
let lost_run = 1u - il1 - (vo1 - vm) / 10meg
let isense = 1u - il2 - (vo2 - vm) / 10meg
let lost_cal = il2
let ron_run_ohm = (vo1 - vi1) / il1
let load_r_kohm = (vi1 - vm) / il1 / 1e3
let sense_r_kohm = (vs2 - vm) / isense / 1e3
let ron_cal_ohm = (vo2 - vs2) / isense
let leak_na = max(abs(lost_run), abs(lost_cal)) * 1e9
let leak_run_na = lost_run * 1e9
let leak_cal_na = lost_cal * 1e9
let rerun_na = (il3 - il1) * 1e9

* sense settling to 1 % of its step, last exit from the band after cal rises
let band = 0.01 * abs(vs2 - vm)
let vlh = vl / 2
let dev = abs(v(sense) - vs2)
meas tran tcal when v(lc)=$&vlh rise=1
meas tran tband when dev=$&band cross=last from=5u to=9.9u
let sense_settle_ns = (tband - tcal) * 1e9

echo "sense_r_kohm = $&sense_r_kohm"
echo "ron_run_ohm = $&ron_run_ohm"
echo "ron_cal_ohm = $&ron_cal_ohm"
echo "load_r_kohm = $&load_r_kohm"
echo "leak_na = $&leak_na"
echo "leak_run_na = $&leak_run_na"
echo "leak_cal_na = $&leak_cal_na"
echo "rerun_na = $&rerun_na"
echo "sense_settle_ns = $&sense_settle_ns"
.endc
.end

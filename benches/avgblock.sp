* avgblock: averaging blocks in a closed charge-balance loop, average of short records
* The multiplier is a bench current source behind the core's output impedance: 15.6 MOhm and
* 76 fF, the admittance at ocore of zw_input and zw_core at Ix = Iy = 10 uA, tt, taken from the
* core's AC bench with the source moved to ocore (55 MOhm and 73 fF at zero input), plus the
* 80 fF of ocore wiring that zw_analog carries. The loop is closed by a behavioural flip-flop in
* place of zw_logic. benches/measure_average.py turns the records into figures.

.option method=gear
* Every input level in one transient, each level a gap cycle, record A (chop low), a gap cycle
* and record B (chop high); charge balance needs no settling, so the gaps only keep the input
* and chop edges out of the records. One operating point a run keeps the ten samples short.
* records: 8 cycles, since a record whose count of d falls one short of its input's share reads
* the reference's error over the record's length, Iref/100 over 8 cycles is 16 nA at full scale
.param points=3 records=8 first=5u

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* IBIAS from a high-impedance source, ammeter at the pin
ibias vdda ibs 10u
rbias vdda ibs 10g
vmb ibs vbn 0
xb vdda 0 vbn vcn vbp vcp zw_bias

* VMID from an outside buffer at half of VDDA, 200 Ohm
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 200
cmid vmid 0 10p

* core: input current into ocore, ammeter in series, output impedance to VMID
iin 0 isrc pwl(0 0)
vin isrc ocore 0
rout ocore vmid 15.6meg
cout ocore vmid 76f
cwo ocore 0 80f

* run load and sense resistor stay on, as in the IP
xsteer vdda 0 ocore iout sense sums vmid 0 vdda en enb zw_steer
vst sums sum 0
xrl iout vmid 0 sky130_fd_pr__res_high_po w=1 l=5.0
xcl iout vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* integrator; the ammeters on the two branches into sum give Cint from its charge
xint vdda 0 vbn vcn vbp vcp vmid sum vint en enb hold holdb zw_avgint

xref vdda 0 vbn vcn vbp vcp sumr vmid en enb d db chop chopb zw_avgref
vrs sumr sum 0

* comparator: preamp in averaging mode on vint against VMID, latch clocked at mid-cycle
xpre vdda vddl 0 vbn vcn 0 vdda en enb sense vint vmid outp outm zw_preamp
xlatch vddl 0 cmpclk outp outm comp zw_latch
ccomp comp 0 20f

* clock rising at every whole microsecond, comparator clock half a cycle later
vclk clkr 0 pulse(0 {vddl} 0 5n 5n 495n 1u)
rclk clkr clk 200
vcclk cclkr 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rcclk cclkr cmpclk 200

* timeline: en at 0.5 us, hold released at 1.5 us, the first level at 'first', after the loop
* has settled into its limit cycle; a level is 2 (records + 1) cycles and chop toggles at each
* record's gap cycle
.param level={2*(records+1)*1u}
ven enl 0 pwl(0 0 0.5u 0 0.505u {vddl})
vhold holdl 0 pwl(0 {vddl} 1.51u {vddl} 1.515u 0)
vchop chopl 0 pulse(0 {vddl} {first+(records+1)*1u+2n} 2n 2n {(records+1)*1u-2n} {level})
ren enl enr 1k
rhold holdl holdr 1k
rchop chopl chopr 1k
xlen vdda vddl 0 enr en enb zw_lshift
xlhold vdda vddl 0 holdr hold holdb zw_lshift
xlchop vdda vddl 0 chopr chop chopb zw_lshift

* loop logic: d at each rising clock edge is the inverse of comp, 1 ns edges on the logic rail
aclk [clk] [dclk] tologic
acmp [comp] [dcomp] tologic
aff dcomp dclk NULL NULL dq dqb dff
adac [dqb] [dl] toanalog
.model tologic adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model dff d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model toanalog dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
rdl dl dr 1k
xld vdda vddl 0 dr d db zw_lshift
* the output latch starts low, since a failed operating point leaves it metastable
.ic v(xlatch.q)=0

* the deck's parameters, read back in the control section through idle sources
vpoints npoints 0 {points}
vrecords nrecords 0 {records}
vfirst nfirst 0 {first*1e6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vint) v(sum) v(dl) v(chopl) v(vdda) i(vin) i(vmb) i(vst) i(vrs)

* Input levels, each stepped with a 20 ns ramp 2 ns after its level's first clock edge, and
* the record frame for the post script: the rising clock edge that starts each record
let record_cycles = @vrecords[dc]
let first = @vfirst[dc]*1u
let level = 2*(record_cycles + 1)*1u
set inputs = ( 0 10u -10u )
if @vpoints[dc] = 9
  set inputs = ( -10u -7.5u -5u -2.5u 0 2.5u 5u 7.5u 10u )
end
echo "record input edge chop" > avgblock_records.txt
let n = 0
let k = 0
foreach value $inputs
  if k = 0
    set steps = ( 0 $value )
  else
    let rise = first + k*level + 2n
    let top = rise + 20n
    set steps = ( $steps $&rise $previous $&top $value )
  end
  set previous = $value
  let edge_a = first + k*level + 1u
  let edge_b = edge_a + (record_cycles + 1)*1u
  echo "$&n $value $&edge_a 0" >> avgblock_records.txt
  let n = n + 1
  echo "$&n $value $&edge_b 1" >> avgblock_records.txt
  let n = n + 1
  let k = k + 1
end
alter @iin[pwl] = [ $steps ]
let stop = first + k*level + 150n
let vdd_corner = @vdda[dc]
let period = 1u
print vdd_corner record_cycles period > avgblock_values.txt
set stop = "$&stop"

tran 5n $stop 0 20n
let vint = v(vint)
let vsum = v(sum)
let d = v(dl)
let chop = v(chopl)
let vdda_read = v(vdda)
let iin = i(vin)
let ibias = i(vmb)
let isteer = i(vst)
let iref = i(vrs)
wrdata avgblock.txt vint vsum d chop vdda_read iin ibias isteer iref
.endc
.end

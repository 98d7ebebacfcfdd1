* avgstability: loop gain of zw_avgint by double injection at its output, zero and +-22.5 uA

.param iin=0 voff=0 gac=0 vac=1 iac=0

* loads of the sum node and vint
* core output: bench current behind 20 MOhm and 0.5 pF, through the avg gate of zw_steer
* (50 um N, 100 um P at L 0.5); the reference's cascoded output; vint through the input
* selector to the preamp and the latch, latch in precharge
.subckt avgload vdda vddl vbn vcn vmid en enb sum vint
iin 0 ocore dc {iin}
rcore ocore vmid 20meg
ccore ocore vmid 0.5p
xgn ocore vdda sum 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xgp ocore 0 sum vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
cwo ocore 0 30f
cref sum 0 0.2p
cwsum sum 0 0.1p
xsn vint vdda pin 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp vint 0 pin vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvint vint 0 0.1p
* the preamp in averaging mode, its own selector on vint
xp vdda vddl 0 vbn vcn 0 vdda en enb vmid pin vmid outp outm zw_preamp
xl vddl 0 0 outp outm comp zw_latch
ccomp comp 0 20f
.ends

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* IBIAS from a high-impedance source
ibias vdda ibs 10u
rbias vdda ibs 10g
vmb ibs vbn 0
xb vdda 0 vbn vcn vbp vcp zw_bias

* VMID from an outside buffer, 200 Ohm
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 200
cmid vmid 0 10p

* enables and hold at VDDA levels through 1 kOhm: on, hold off
ven enr 0 {vdd}
venb enbr 0 0
vhold holdr 0 0
vholdb holdbr 0 {vdd}
ren enr en 1k
renb enbr enb 1k
rhold holdr hold 1k
rholdb holdbr holdb 1k

* the whole cell, for the DC gain: a 1 GH path around Cint sets vint - sum = voff and
* carries the test signal
xint vdda 0 vbn vcn vbp vcp vmid sum1 vint1 en enb hold holdb zw_avgint
lbig1 vint1 lx1 1g
vbig1 lx1 sum1 dc {voff} ac {gac}
xload1 vdda vddl vbn vcn vmid en enb sum1 vint1 avgload

* the same cell in its two halves, the probe between the amplifier and vint
* vz and iz: voltage and current injection (Middlebrook), one at a time
* The 1 GH path resonates with Cint near 0.7 Hz, far below the sweep.
xamp vdda 0 vbn vcn vbp vcp vmid sum out en enb hold holdb zw_avgint_amp
vz vint out dc 0 ac {vac}
iz 0 vint dc 0 ac {iac}
xcap sum vint 0 zw_avgint_cap
lbig vint lx 1g
vbig lx sum 0
xload vdda vddl vbn vcn vmid en enb sum vint avgload

.control
set num_threads=1
save all

* operating point, zero input
op
* the two halves must sit where the whole cell sits
let dsplit = abs(v(vint) - v(vint1)) + abs(v(sum) - v(sum1))
set dsplit = $&dsplit
if $dsplit > 1e-3
  echo "error: the split cell sits $dsplit V away from the whole cell"
  quit 1
end
let offset_mv = 1000*(v(sum1) - v(vmid))
echo "offset_mv = $&offset_mv"
* DC gain of the whole cell at 10 mHz, far below its first pole: vint at VMID and 0.7 V
* either side; the least is printed. An operating point cannot resolve the microvolts
* at the sum node within its tolerances.
alterparam gac = 1
set gleast = 1e9
foreach vo 0 -0.7 0.7
  alterparam voff = $vo
  reset
  ac lin 1 10m 10m
  let g = abs((v(vint1) - v(vmid))/(v(sum1) - v(vmid)))
  echo "DC gain at vint - sum = $vo V: $&g"
  if g < $gleast
    set gleast = $&g
  end
end
let dc_gain_db = db($gleast)
echo "dc_gain_db = $&dc_gain_db"

* output range: gain with vint at VMID +-0.8 V while 22.5 uA flows through Cint either way
set gleast = 1e9
foreach vo -0.8 0.8
  foreach ii 22.5u -22.5u
    alterparam voff = $vo
    alterparam iin = $ii
    reset
    ac lin 1 10m 10m
    let g = abs((v(vint1) - v(vmid))/(v(sum1) - v(vmid)))
    echo "gain at vint - sum = $vo V, $ii A: $&g"
    if g < $gleast
      set gleast = $&g
    end
  end
end
let range_gain_db = db($gleast)
echo "range_gain_db = $&range_gain_db"
alterparam gac = 0
alterparam iin = 0
alterparam voff = 0

* loop gain at zero and at 22.5 uA each way through Cint
set pmworst = 360
foreach ii 0 22.5u -22.5u
  alterparam iin = $ii
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 40 100 1g
  let tv = -v(out)/v(vint)
  set vplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 100 1g
  let ti = i(vz)/(1 - i(vz))
  let tv = {$vplot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let tph = tph - 360*floor((tph[0] + 180)/360)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  let fu_mhz = fu/1e6
  let low_db = tdb[0]
  wrdata loop_$ii tdb tph
  echo "loop at $ii A: $&low_db dB at 100 Hz, unity $&fu_mhz MHz, margin $&pm deg"
  if $ii = 0
    set fzero = $&fu_mhz
  end
  if pm < $pmworst
    set pmworst = $&pm
  end
end
echo "unity_gain_mhz = $fzero"
echo "phase_margin_deg = $pmworst"
.endc
.end

* avgstability: loop gain of zw_avgint in its place, at zero input and at full scale with the reference adding
.include sources.sp
.param dref=0 refon=0 voff=0 gac=0 vac=1 iac=0

* controls at VDDA level through 1 kOhm: averaging on, calibration off, Cint free, chop low,
* trim code 32; dref sets d, and refon turns the reference on (off for zero current through Cint)
vavg avgr 0 {vtop}
vavgb avgbr 0 0
vcal calr 0 0
vcalb calbr 0 {vtop}
vhold holdr 0 0
vholdb holdbr 0 {vtop}
vd dr 0 {dref*vtop}
vdb dbr 0 {(1 - dref)*vtop}
vref refr 0 {refon*vtop}
vrefb refbr 0 {(1 - refon)*vtop}
rref refr refen 1k
rrefb refbr refenb 1k
vchop chopr 0 0
vchopb chopbr 0 {vtop}
vlow lowr 0 0
vhigh highr 0 {vtop}
ravg avgr avg 1k
ravgb avgbr avgb 1k
rcal calr cal 1k
rcalb calbr calb 1k
rhold holdr hold 1k
rholdb holdbr holdb 1k
rd dr d 1k
rdb dbr db 1k
rchop chopr chop 1k
rchopb chopbr chopb 1k
rlow lowr low 1k
rhigh highr high 1k

* the sum node's neighbours as zw_analog wires them: core, trim DAC and steering on ocore,
* the reference into sum, the preamp and latch on vint
xbias vdda 0 ibias vcn vbp vcp zw_bias
xinput vdda 0 ibias vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
xcore vdda 0 ibias vcn vbp vcp i1a i1b i2a i2b ocore zw_core
xdac vdda 0 ibias vcn vbp vcp low high low high low high low high low high high low low high ocore zw_trimdac
xsteer vdda 0 ocore iout sense sum vmid cal calb avg avgb zw_steer
xref vdda 0 ibias vcn vbp vcp sum vmid refen refenb d db chop chopb zw_avgref
xpre vdda vddl 0 ibias vcn cal calb avg avgb sense vint vmid outp outm zw_preamp
xlatch vddl 0 0 outp outm comp zw_latch
ccomp comp 0 5f
cwo ocore 0 80f
cws sense 0 60f

* zw_avgint in its two halves, the probe between the amplifier and vint
* vz and iz: voltage and current injection (Middlebrook), one at a time. The 1 GH path
* around Cint sets vint - sum = voff at DC and carries the DC gain's test signal; it
* resonates with Cint near 0.7 Hz, far below the sweep.
xamp vdda 0 ibias vcn vbp vcp vmid sum out avg avgb hold holdb zw_avgint_amp
vz vint out dc 0 ac {vac}
iz 0 vint dc 0 ac {iac}
xcap sum vint 0 zw_avgint_cap
lbig vint lx 1g
vbig lx sum dc {voff} ac {gac}

* the whole cell, off and on nodes of its own: signoff supplies a cell's file only for a
* cell that the deck instantiates, and zw_avgint's file holds the two halves
xwhole vdda 0 ibias vcn vbp vcp vmid wsum wvint low high high low zw_avgint

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* zero input, reference off: no current through Cint
op
let offset_mv = 1000*(v(sum) - v(vmid))
echo "offset_mv = $&offset_mv"
let vdda = v(vdda)
print vdda > avgstability_values.txt
let ix_0 = i(vmx)
let iy_0 = i(vmy)
let icint_0 = i(vbig)
print ix_0 iy_0 icint_0 >> avgstability_values.txt

* DC gain at 10 mHz, far below the first pole: vint at VMID and 0.7 V either side, the
* least printed. An operating point cannot resolve the microvolts at the sum node.
alterparam gac = 1
alterparam vac = 0
set gleast = 1e9
foreach vo 0 -0.7 0.7
  alterparam voff = $vo
  reset
  ac lin 1 10m 10m
  let g = abs(v(vint)/v(sum))
  echo "DC gain at vint - sum = $vo V: $&g"
  if g < $gleast
    set gleast = $&g
  end
end
let dc_gain_db = db($gleast)
echo "dc_gain_db = $&dc_gain_db"
alterparam voff = 0
alterparam gac = 0

* full scale, Ix = 10 uA and Iy = +-10 uA, d set so that the reference adds to the core's
* output: 22.5 uA through Cint one way, then the other
set dsel1 = 0
set dsel2 = 0
foreach n 1 2
  alterparam ix = 10u
  if $n = 1
    alterparam iy = 10u
  else
    alterparam iy = -10u
  end
  alterparam dref = 0
  alterparam refon = 1
  reset
  op
  let icint = i(vbig)
  if abs(icint) < 16e-6
    alterparam dref = 1
    set dsel$n = 1
    reset
    op
  end
  let ix_$n = i(vmx)
  let iy_$n = i(vmy)
  let icint_$n = i(vbig)
  print ix_$n iy_$n icint_$n >> avgstability_values.txt
end

* range: gain with vint at VMID +-0.8 V while 22.5 uA flows through Cint either way
alterparam gac = 1
set gleast = 1e9
foreach n 1 2
  alterparam ix = 10u
  if $n = 1
    alterparam iy = 10u
    alterparam dref = $dsel1
  else
    alterparam iy = -10u
    alterparam dref = $dsel2
  end
  foreach vo -0.8 0.8
    alterparam voff = $vo
    reset
    ac lin 1 10m 10m
    let g = abs(v(vint)/v(sum))
    echo "gain at vint - sum = $vo V, full scale $n: $&g"
    if g < $gleast
      set gleast = $&g
    end
  end
end
let range_gain_db = db($gleast)
echo "range_gain_db = $&range_gain_db"
alterparam voff = 0
alterparam gac = 0

* return ratio at zero input and at both full-scale cases
foreach n 0 1 2
  if $n = 0
    alterparam ix = 0
    alterparam iy = 0
    alterparam dref = 0
    alterparam refon = 0
  end
  if $n = 1
    alterparam ix = 10u
    alterparam iy = 10u
    alterparam dref = $dsel1
    alterparam refon = 1
  end
  if $n = 2
    alterparam ix = 10u
    alterparam iy = -10u
    alterparam dref = $dsel2
  end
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
  let tre = real(tloop)
  let tim = imag(tloop)
  wrdata loop_{$n}.txt tre tim
end
.endc
.end

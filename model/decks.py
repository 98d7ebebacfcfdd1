"""ngspice decks of the model bench; each includes the corner's header and netlist."""

import re

# Loop sweep: 2 uA steps to 22 uA, past the 20 uA that full scale injects into a loop
LOOP_REACH = 22e-6
LOOP_STEP = 2e-6

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=12
"""

TOP = """.include @header@
.include @netlist@
"""

BIAS = """vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
"""

CORE = """* zarwatt model: each loop's output at ocore against its injected current
@top@@bias@xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
i1a 0 i1a 0
i1b 0 i1b 0
i2a 0 i2a 0
i2b 0 i2b 0
vo ocore 0 {vdd/2}
.control
set wr_singlescale
set wr_vecnames
op
let zero = i(vo)
let v1a = v(i1a)
let v1b = v(i1b)
let v2a = v(i2a)
let v2b = v(i2b)
wrdata core_op.txt zero v1a v1b v2a v2b
@sweeps@.endc
.end
"""

LOOP_SWEEP = """dc i@loop@ -@reach@ @reach@ @step@
let iout = i(vo)
wrdata loop_@loop@.txt iout
"""

# Injection nodes held where the loops hold them at zero input
INPUT = """* zarwatt model: injected currents of the input stage on the 11 x 11 grid
@top@@bias@xi vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
iix 0 ixs 0
vmx ixs ix 0
iiy 0 iys 0
vmy iys iy 0
v1a i1a 0 @v1a@
v1b i1b 0 @v1b@
v2a i2a 0 @v2a@
v2b i2b 0 @v2b@
.control
set wr_singlescale
set wr_vecnames
dc iix -10u 10u 2u iiy -10u 10u 2u
let ix = i(vmx)
let iy = i(vmy)
let i1a = i(v1a)
let i1b = i(v1b)
let i2a = i(v2a)
let i2b = i(v2b)
wrdata input.txt ix iy i1a i1b i2a i2b
.endc
.end
"""

# No KLU here: it breaks .noise
CHAIN = """* zarwatt model: offset, its sensitivities and output noise of input stage and core, Ix = Iy = 0
@top@@bias@xi vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
iix 0 ix 0
iiy 0 iy dc 0 ac 1
vo ocore 0 {vdd/2}
hsense nout 0 vo 1
.control
set wr_singlescale
set wr_vecnames
op
let zero = i(vo)
wrdata chain_op.txt zero
set sqrnoise
noise v(nout) iiy dec 10 1k 1meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
@sens@.endc
.end
"""

# Switch gates driven at VDDA levels: the level shifters are not part of the DAC's steps
TRIM = """* zarwatt model: trim DAC weights, half-LSB cell and the bias of one unit of each kind
@top@@bias@xd vdda 0 vbn vcn vbp vcp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b half halfb ocore zw_trimdac
vt0 t0 0 0
vt0b t0b 0 {vdd}
vt1 t1 0 0
vt1b t1b 0 {vdd}
vt2 t2 0 0
vt2b t2b 0 {vdd}
vt3 t3 0 0
vt3b t3b 0 {vdd}
vt4 t4 0 0
vt4b t4b 0 {vdd}
vt5 t5 0 0
vt5b t5b 0 {vdd}
vh half 0 0
vhb halfb 0 {vdd}
vo ocore 0 {vdd/2}
.control
op
let zero = i(vo)
set zero = "$&zero"
let high = v(vdda)
set high = "$&high"
echo "zero = $zero" > trim_values.txt
@bits@@all_on@op
let full = i(vo)
let unit_p_gm = @m.xd.xw0.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let unit_p_id = @m.xd.xw0.xp.msky130_fd_pr__pfet_g5v0d10v5[id]
let unit_n_gm = @m.xd.xf1.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let unit_n_id = @m.xd.xf1.xn.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "full = $&full" >> trim_values.txt
echo "unit_p_gm = $&unit_p_gm" >> trim_values.txt
echo "unit_p_id = $&unit_p_id" >> trim_values.txt
echo "unit_n_gm = $&unit_n_gm" >> trim_values.txt
echo "unit_n_id = $&unit_n_id" >> trim_values.txt
.endc
.end
"""

TRIM_BIT = """alter v@name@ dc=$high
alter v@name@b dc=0
op
let step = i(vo) - ($zero)
echo "@name@ = $&step" >> trim_values.txt
alter v@name@ dc=0
alter v@name@b dc=$high
"""

TRIM_ON = """alter v@name@ dc=$high
alter v@name@b dc=0
"""

# Units of the trim DAC whose bias the deck reads, for their mismatch
UNIT_P = "xd.xw0.xp"
UNIT_N = "xd.xf1.xn"
TRIM_NAMES = ("t0", "t1", "t2", "t3", "t4", "t5", "h")

# Comparator in calibration: ocore current through the calibration gate into the sense resistor, preamp on
SENSE = """vddl vddl 0 {vddl}
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 200
cmid vmid 0 10p
icore 0 ocore dc {icur} ac 1
rcore ocore 0 10g
vcal cal 0 {vdd}
vcalb calb 0 0
xs vdda 0 ocore iout sense vmid vmid cal calb 0 vdda zw_steer
xrl iout vmid 0 sky130_fd_pr__res_high_po w=1 l=5.0
xp vdda vddl 0 vbn vcn cal calb 0 vdda sense vmid vmid outp outm zw_preamp
* wire loads of zw_analog on ocore and sense
cwo ocore 0 80f
cws sense 0 60f
"""

PREAMP = """* zarwatt model: sense resistance and pole, preamp gain
.param icur=0
@top@@bias@@sense@.control
set wr_singlescale
set wr_vecnames
op
let sense_mv = (v(sense) - v(vmid))*1000
echo "sense_mv = $&sense_mv" > preamp_values.txt
ac dec 20 1k 1g
let rsense = mag(v(sense) - v(vmid))
let gain = mag((v(outp) - v(outm))/(v(sense) - v(vmid)))
wrdata preamp_ac.txt rsense gain
.endc
.end
"""

# Latch clocked 0.5 us in; the threshold is bisected on the ocore current itself
COMPARATOR = """* zarwatt model: comparator threshold referred to ocore current
.param icur=0
@top@@bias@@sense@xl vddl 0 cmp_clk outp outm comp zw_latch
vclk clkd 0 pulse(0 {vddl} 500n 5n 5n 490n 1u)
rclk clkd cmp_clk 500
ccomp comp 0 5f
.ic v(xl.q)=0
* Default tolerances let the latch decide within one step; these agree with a fine fixed step
.option trtol=1 reltol=1e-4
.control
set lo = @low@
set hi = @high@
alterparam icur = $lo
reset
tran 2n 0.95u
let comp_low = v(comp)[length(v(comp))-1]
echo "comp_low_v = $&comp_low" > comparator_values.txt
alterparam icur = $hi
reset
tran 2n 0.95u
let comp_high = v(comp)[length(v(comp))-1]
let rail = v(vddl)[0]
echo "comp_high_v = $&comp_high" >> comparator_values.txt
echo "rail_v = $&rail" >> comparator_values.txt
repeat @steps@
  let middle = ($lo + $hi)/2
  set middle = "$&middle"
  alterparam icur = $middle
  reset
  tran 2n 0.95u
  let decision = v(comp)[length(v(comp))-1]
  let half_rail = v(vddl)[0]/2
  if decision > half_rail
    set hi = $middle
  else
    set lo = $middle
  end
end
let threshold = ($lo + $hi)/2
echo "threshold = $&threshold" >> comparator_values.txt
.endc
.end
"""

# The linearity bench's circuit and grid: fixture, trim at zero input, 11 x 11 DC points
WHOLE = """* zarwatt model: the whole circuit on the 11 x 11 grid, as the linearity bench runs it
@top@.include @root@/benches/fixture.sp
.include @root@/benches/trim.sp
.control
set wr_singlescale
set wr_vecnames

* Clear the HSPICE flag for the sweep, after the trim's reset: under it every .dc point
* starts afresh from junction values and falls into gmin stepping. The tighter reltol
* keeps the figures on those of the slow run.
unset ngbehavior
circbyline hs_off
circbyline .end
set ngbehavior=hsa
remcirc
option reltol=1e-5

dc iix -10u 10u 2u iiy -10u 10u 2u
let ix = i(vmx)
let iy = i(vmy)
let iout = i(vmeas)
wrdata whole/linearity.txt ix iy iout
.endc
.end
"""

COMPARATOR_RANGE = 300e-9
COMPARATOR_STEPS = 11

# Integrator: leakage and Cint read at 10 Hz, where the amplifier's finite bandwidth adds under
# 0.1 pS (its share grows with the square of frequency: 14 nS at 10 kHz, tt); the clamp sweep asks
# +-10 V of rf's 10 MOhm, far past the amplifier's range
INTEGRATOR_LOW_F = 10
INTEGRATOR_HIGH_F = 1e3
CLAMP_REACH = 1e-6
CLAMP_STEP = 0.05e-6
# Averaging threshold bisected over +-30 mV to 15 uV
THRESHOLD_RANGE = 30e-3
THRESHOLD_STEPS = 12


def fill(text, **fields):
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise ValueError(f"deck template has unfilled fields {' '.join(left)}")
    return text


def top(header, netlist):
    return fill(TOP, header=header, netlist=netlist)


def core(header, netlist, loops):
    sweeps = "".join(fill(LOOP_SWEEP, loop=loop, reach=f"{LOOP_REACH:g}", step=f"{LOOP_STEP:g}") for loop in loops)
    return fill(CORE, top=top(header, netlist), bias=BIAS, sweeps=sweeps)


def input_stage(header, netlist, voltages):
    return fill(INPUT, top=top(header, netlist), bias=BIAS, **{name: f"{value:.9g}" for name, value in voltages.items()})


def chain(header, netlist, sensitivities):
    sens = "sens i(vo)\nprint all > chain_sens.txt\n" if sensitivities else ""
    return fill(CHAIN, top=top(header, netlist), bias=BIAS, sens=sens)


def trim(header, netlist):
    bits = "".join(fill(TRIM_BIT, name=name) for name in TRIM_NAMES)
    all_on = "".join(fill(TRIM_ON, name=name) for name in TRIM_NAMES)
    return fill(TRIM, top=top(header, netlist), bias=BIAS, bits=bits, all_on=all_on)


def preamp(header, netlist):
    return fill(PREAMP, top=top(header, netlist), bias=BIAS, sense=SENSE)


def comparator(header, netlist):
    return fill(COMPARATOR, top=top(header, netlist), bias=BIAS, sense=SENSE, low=f"{-COMPARATOR_RANGE:g}",
                high=f"{COMPARATOR_RANGE:g}", steps=COMPARATOR_STEPS)


def whole(header, netlist, root):
    return fill(WHOLE, top=top(header, netlist), root=root)

# Averaging blocks, controls at VDDA level as the level shifters give them
AVERAGE_REFERENCE = """* zarwatt model: Iref into sum in each state (chop, d), sum held at VMID
@top@@bias@vsum sum 0 {vdd/2}
vmid vmid 0 {vdd/2}
ven en 0 {vdd}
venb enb 0 0
vd d 0 0
vdb db 0 {vdd}
vch chop 0 0
vchb chopb 0 {vdd}
xr vdda 0 vbn vcn vbp vcp sum vmid en enb d db chop chopb zw_avgref
.control
op
let rail = v(vdda)
set rail = "$&rail"
echo "chop d current" > reference.txt
@states@.endc
.end
"""

REFERENCE_STATE = """alter vch dc = @chop@
alter vchb dc = @chopb@
alter vd dc = @d@
alter vdb dc = @db@
op
let current = i(vsum)
echo "@chopbit@ @dbit@ $&current" >> reference.txt
"""

# Integrator as in averaging mode: core at zero input through the averaging gate, reference off.
# rf closes the loop at DC only (1e15 Ohm in ac), so the ac current into sum sees Cint and the
# leakage alone: Y = -1/v(vint) = leak + j w C.
AVERAGE_INTEGRATOR = """* zarwatt model: integrator on the sum node, Cint and leakage by ac, clamps by a DC sweep
.param rfb=100k
@top@@bias@vmidr vmid 0 {vdd/2}
vavg avg 0 {vdd}
vavgb avgb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
xi vdda 0 vbn vcn vbp vcp vmid sum vint avg avgb hold holdb zw_avgint
xr vdda 0 vbn vcn vbp vcp sum vmid 0 vdda 0 vdda 0 vdda zw_avgref
xin vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
iix 0 ix 0
iiy 0 iy 0
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
xs vdda 0 ocore iout sense sum vmid 0 vdda avg avgb zw_steer
rout iout vmid 2k
cwo ocore 0 80f
isum 0 sum dc 0 ac 1
rf sum rfa {rfb} ac=1e15
vrf rfa vint 0
.control
set wr_singlescale
set wr_vecnames
op
let vmid_v = v(vmid)
echo "vmid_v = $&vmid_v" > integrator_values.txt
ac dec 1 @low_f@ @high_f@
let y = -1/v(vint)
let leak = real(y[0])
let cint = imag(y[0])/(2*pi*@low_f@)
echo "leak = $&leak" >> integrator_values.txt
echo "cint = $&cint" >> integrator_values.txt
* clamps: rf large enough that the amplifier, not rf, limits vint
alterparam rfb=1e7
reset
unset ngbehavior
circbyline hs_off
circbyline .end
set ngbehavior=hsa
remcirc
option reltol=1e-5
dc isum -@clamp_reach@ @clamp_reach@ @clamp_step@
let vint = v(vint) - v(vmid)
wrdata integrator_clamp.txt vint
.endc
.end
"""

# Comparator in averaging mode: vint through the selector into the preamp at its averaging tail
AVERAGE_THRESHOLD = """* zarwatt model: comparator threshold in averaging mode, referred to vint - VMID
.param dvint=0
@top@@bias@vddl vddl 0 {vddl}
emid mid0 0 vdda 0 0.5
rmid mid0 vmid 200
cmid vmid 0 10p
vvint vint vmid {dvint}
vcal cal 0 0
vcalb calb 0 {vdd}
vavg avg 0 {vdd}
vavgb avgb 0 0
rsense sense vmid 50k
xp vdda vddl 0 vbn vcn cal calb avg avgb sense vint vmid outp outm zw_preamp
xl vddl 0 cmp_clk outp outm comp zw_latch
vclk clkd 0 pulse(0 {vddl} 500n 5n 5n 490n 1u)
rclk clkd cmp_clk 500
ccomp comp 0 5f
.ic v(xl.q)=0
.option trtol=1 reltol=1e-4
.control
set lo = @low@
set hi = @high@
repeat @steps@
  let middle = ($lo + $hi)/2
  set middle = "$&middle"
  alterparam dvint = $middle
  reset
  tran 2n 0.95u
  let decision = v(comp)[length(v(comp))-1]
  let half_rail = v(vddl)[0]/2
  if decision > half_rail
    set hi = $middle
  else
    set lo = $middle
  end
end
let threshold = ($lo + $hi)/2
echo "threshold = $&threshold" > threshold_values.txt
.endc
.end
"""

# The whole circuit in averaging mode, trimmed at zero input as the DC benches are; d = not comp,
# taken by a flip-flop at each rising clock edge (whole microseconds) as zw_avg takes it, chop low.
AVERAGE_RECORD = """* zarwatt model: the whole circuit in averaging mode over a charge-balance record
@top@.include @root@/benches/fixture.sp
.include @root@/benches/trim.sp
vffclk ffclka 0 pulse(0 {vddl} 1u 1n 1n 499n 1u)
aread [comp ffclka] [compd ffclk] zw_record_read
.model zw_record_read adc_bridge in_low={vddl/2} in_high={vddl/2}
aflop compd ffclk null null dq dqb zw_record_flop
* starts with q high, so d starts low as on entry
.model zw_record_flop d_dff ic=1
adrive [dqb] [da] zw_record_drive
.model zw_record_drive dac_bridge out_low=0 out_high={vddl}
rdrive da d 500
.control
set wr_singlescale
set wr_vecnames
alterparam ix = @ix@
alterparam iy = @iy@
alterparam avgv = 1
alterparam clkon = 1
alterparam holdv = 1
alterparam released = 1
alterparam release = @release@
alterparam dres = 1e12
reset
tran 10n @stop@ 0 10n
let ix = i(vmx)
let iy = i(vmy)
let ibias = i(vmb)
let d = v(d)
let vint = v(xdut.vint) - v(vmid)
let vdda = v(vdda)
linearize ix iy ibias d vint vdda
wrdata record.txt ix iy ibias d vint vdda
.endc
.end
"""


def average_reference(header, netlist):
    states = []
    for chop in (0, 1):
        for d in (0, 1):
            states.append(fill(REFERENCE_STATE, chop="$rail" if chop else 0, chopb=0 if chop else "$rail",
                               d="$rail" if d else 0, db=0 if d else "$rail", chopbit=chop, dbit=d))
    return fill(AVERAGE_REFERENCE, top=top(header, netlist), bias=BIAS, states="".join(states))


def average_integrator(header, netlist):
    return fill(AVERAGE_INTEGRATOR, top=top(header, netlist), bias=BIAS, low_f=f"{INTEGRATOR_LOW_F:g}",
                high_f=f"{INTEGRATOR_HIGH_F:g}", clamp_reach=f"{CLAMP_REACH:g}", clamp_step=f"{CLAMP_STEP:g}")


def average_threshold(header, netlist):
    return fill(AVERAGE_THRESHOLD, top=top(header, netlist), bias=BIAS, low=f"{-THRESHOLD_RANGE:g}",
                high=f"{THRESHOLD_RANGE:g}", steps=THRESHOLD_STEPS)


def average_record(header, netlist, root, ix, iy, release, stop):
    return fill(AVERAGE_RECORD, top=top(header, netlist), root=root, ix=f"{ix:g}", iy=f"{iy:g}",
                release=f"{release:g}", stop=f"{stop:g}")

* zarwatt fixture: zw_analog with its trim code and controls from the bench
.include ../spice/zw_analog.spice
.include sources.sp
.param code=32 calv=0 halfv=0 clkon=0 avgv=0 holdv=1 dv=0 chopv=0
* hold falls at release when released = 1; d's driver lifts to 1e12 for a bench's own flip-flop
.param released=0 release=1u dres=500

* trim code and controls from VDDL logic drivers, 500 Ohm
vt0 t0d 0 {vddl*(floor(code/1)-2*floor(code/2))}
vt1 t1d 0 {vddl*(floor(code/2)-2*floor(code/4))}
vt2 t2d 0 {vddl*(floor(code/4)-2*floor(code/8))}
vt3 t3d 0 {vddl*(floor(code/8)-2*floor(code/16))}
vt4 t4d 0 {vddl*(floor(code/16)-2*floor(code/32))}
vt5 t5d 0 {vddl*(floor(code/32)-2*floor(code/64))}
vcal cald 0 {vddl*calv}
vhalf halfd 0 {vddl*halfv}
rt0 t0d trim0 500
rt1 t1d trim1 500
rt2 t2d trim2 500
rt3 t3d trim3 500
rt4 t4d trim4 500
rt5 t5d trim5 500
rcal cald cal 500
rhalf halfd half 500
vavg avgd 0 {vddl*avgv}
vhold holdd 0 pulse({vddl*holdv} {vddl*holdv*(1-released)} {release} 5n 5n 1 2)
vdin dd 0 {vddl*dv}
vchop chopd 0 {vddl*chopv}
ravg avgd avg 500
rhold holdd hold 500
rd dd d {dres}
rchop chopd chop 500

* comparator clock: rising 0.5 us into each 1 us cycle, 5 ns edges
vclk clkd 0 pulse(0 {vddl*clkon} 500n 5n 5n 490n 1u)
rclk clkd cmp_clk 500
ccomp comp 0 5f

* output latch from a known state: a failed operating point leaves it metastable
.ic v(xdut.xlatch.q)=0

xdut vdda vddl 0 ibias ix iy vmid iout trim0 trim1 trim2 trim3 trim4 trim5 cal half cmp_clk avg hold d chop comp zw_analog

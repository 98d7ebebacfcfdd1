* zarwatt linearity: 11 x 11 DC grid over +-10 uA
.include fixture.sp
.include trim.sp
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
wrdata linearity.txt ix iy iout
.endc
.end

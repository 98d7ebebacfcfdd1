* zarwatt linearity: 11 x 11 DC grid over +-10 uA
.include fixture.sp
.include trim.sp
.control
set wr_singlescale
set wr_vecnames
dc iix -10u 10u 2u iiy -10u 10u 2u
let ix = i(vmx)
let iy = i(vmy)
let iout = i(vmeas)
wrdata linearity.txt ix iy iout
.endc
.end

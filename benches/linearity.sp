* zarwatt linearity: 11 x 11 DC grid over +-10 uA
.include fixture.sp
.include grid.sp
.include trim.sp
.control
set wr_singlescale
set wr_vecnames
dc vstep 0 120 1
let ix = i(vmx)
let iy = i(vmy)
let iout = i(vmeas)
wrdata linearity.txt ix iy iout
.endc
.end

* zarwatt transfer: four-quadrant DC at the full-scale points
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
op
let rload = (v(iout)-v(vmid))/i(vmeas)
echo "rload_ohm = $&rload"
dc iix -10u 10u 20u iiy -10u 10u 20u
let ix = i(vmx)
let iy = i(vmy)
let iout = i(vmeas)
wrdata transfer.txt ix iy iout
.endc
.end

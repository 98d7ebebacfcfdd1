* zarwatt transfer: four-quadrant DC at the full-scale points
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames

* trim as the start-up search would: the code that best nulls the offset read at zero input
op
let offset = i(vmeas)
let trimmed = 32 - floor(offset/40e-9 + 0.5)
if trimmed > 63
  let trimmed = 63
end
if trimmed < 0
  let trimmed = 0
end
set trimmed = "$&trimmed"
echo "trim_code = $trimmed"
alterparam code=$trimmed
reset
dc iix -10u 10u 20u iiy -10u 10u 20u
let drop = v(iout) - v(vmid)
let rload = drop[3]/i(vmeas)[3]
echo "rload_ohm = $&rload"
let ix = i(vmx)
let iy = i(vmy)
let iout = i(vmeas)
wrdata transfer.txt ix iy iout
.endc
.end

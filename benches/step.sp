* zarwatt step: Ix = 10 uA, Iy 0 to 2 uA at 1 us with 20 ns edges, output into the run load
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
alterparam ix=10u
alterparam iy=0
alterparam diy=2u
reset
tran 5n 3u 0 5n
let iout = i(vmeas)
wrdata step.txt iout
let t_step = 1.0e-6
print t_step > step_values.txt
.endc
.end

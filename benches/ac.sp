* zarwatt ac: Iy to the load current at Ix = 10 uA
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
alterparam ix=10u
alterparam acy=1
reset
ac dec 40 10k 1g
let mag = mag(i(vmeas))
wrdata ac.txt mag
.endc
.end

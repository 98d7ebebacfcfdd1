* zarwatt noise: output current noise into the run load, Ix = Iy = 0
.include fixture.sp
* load current as a voltage, 1 V per A, for .noise
hsense nout 0 vmeas 1
.control
set wr_singlescale
set wr_vecnames
set sqrnoise
noise v(nout) iiy dec 20 1k 1meg 1
setplot noise1
wrdata noise.txt all
.endc
.end

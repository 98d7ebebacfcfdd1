* zarwatt headroom: VDDA swept down from the corner supply plus 0.4 V at the four full-scale points
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
op
let v_corner = v(vdda)
print v_corner > headroom_values.txt
let top = v_corner + 0.4
let bottom = v_corner - 0.6
set top = "$&top"
set bottom = "$&bottom"
alter iix dc=-10u
alter iiy dc=-10u
dc vdda $top $bottom -10m
let out0 = i(vmeas)
set first = $curplot
alter iix dc=10u
dc vdda $top $bottom -10m
let out1 = i(vmeas)
set second = $curplot
alter iiy dc=10u
dc vdda $top $bottom -10m
let out2 = i(vmeas)
set third = $curplot
alter iix dc=-10u
dc vdda $top $bottom -10m
let out3 = i(vmeas)
let vdda = v(vdda)
let out0 = {$first}.out0
let out1 = {$second}.out1
let out2 = {$third}.out2
wrdata headroom.txt vdda out0 out1 out2 out3
.endc
.end

* zarwatt headroom: VDDA ramped down from the corner supply plus 0.4 V at the four full-scale points
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
op
let v_corner = v(vdda)
print v_corner > headroom_values.txt
let top = v_corner + 0.4
let bottom = v_corner - 2.0
set top = "$&top"
set bottom = "$&bottom"

* a ramp of 10 mV/us from 0.4 V above to 2.0 V below the corner supply is quasi-static here; DC sweeps fell into gmin stepping at every point
alter @vdda[pwl] = [ 0 $top 5u $top 245u $bottom ]
save vdda vmeas#branch
alter iix dc=-10u
alter iiy dc=-10u
tran 10n 245u 5u 50n
linearize v(vdda) i(vmeas)
let out0 = i(vmeas)
set plot0 = $curplot
alter iix dc=10u
tran 10n 245u 5u 50n
linearize v(vdda) i(vmeas)
let out1 = i(vmeas)
set plot1 = $curplot
alter iiy dc=10u
tran 10n 245u 5u 50n
linearize v(vdda) i(vmeas)
let out2 = i(vmeas)
set plot2 = $curplot
alter iix dc=-10u
tran 10n 245u 5u 50n
linearize v(vdda) i(vmeas)
let out3 = i(vmeas)
let vdda = v(vdda)
let out0 = {$plot0}.out0
let out1 = {$plot1}.out1
let out2 = {$plot2}.out2
wrdata headroom.txt vdda out0 out1 out2 out3
.endc
.end

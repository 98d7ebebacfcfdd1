* zarwatt headroom: DC sweep of VDDA down from the corner supply plus 0.4 V at the four full-scale points
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
op
let v_corner = v(vdda)
print v_corner > headroom_values.txt
let top = v_corner + 0.4
let bottom = v_corner - 1.0
set top = "$&top"
set bottom = "$&bottom"

* Clear the HSPICE flag for the sweeps that follow: under it every .dc point starts
* afresh from junction values and falls into gmin stepping. The tighter reltol keeps
* the figures on those of the slow run.
unset ngbehavior
circbyline hs_off
circbyline .end
set ngbehavior=hsa
remcirc
option reltol=1e-5

* DC values: the pulse of iiy plays no part in a .dc
set xs = ( -10u 10u 10u -10u )
set ys = ( -10u -10u 10u 10u )
set records = ( 0 1 2 3 )
foreach k 1 2 3 4
  alter iix dc = $xs[$k]
  alter iiy dc = $ys[$k]
  dc vdda $top $bottom -5m
  let vdda = v(vdda)
  let ix = i(vmx)
  let iy = i(vmy)
  let iout = i(vmeas)
  wrdata headroom_$records[$k].txt vdda ix iy iout
end
.endc
.end

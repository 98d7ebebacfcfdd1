* zarwatt headroom: DC sweep of VDDA from the corner supply plus 0.4 V down to 2.0 V at the four full-scale points
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
* the corner supply from the source itself: an operating point here costs a cold start
let v_corner = @vdda[dc]
print v_corner > headroom_values.txt
let top = v_corner + 0.4
* down to 2.0 V: below the collapse at every corner, which the post script needs
let bottom = 2.0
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

* Ix as the outer sweep: each dc command starts cold, so two commands cover the four points.
* Each sweep is cut into its two Ix halves in a plot of its own, VDDA as the scale.
set ys = ( -10u 10u )
set bases = ( 0 2 )
foreach k 1 2
  * the pulse too: a point that falls back to a transient operating point takes iiy from
  * its pulse, which alter of the dc value alone left at zero
  alter iiy dc = $ys[$k]
  alter @iiy[pulse] = [ $ys[$k] $ys[$k] 1u 20n 20n 1 2 ]
  dc vdda $top $bottom -5m iix -10u 10u 20u
  set sweep = $curplot
  let half = length(v(vdda)) / 2
  let vfull = v(vdda)
  let ixfull = i(vmx)
  let iyfull = i(vmy)
  let ioutfull = i(vmeas)
  foreach h 0 1
    setplot new
    let lo = {$sweep}.half * $h
    let hi = lo + {$sweep}.half - 1
    let vdda = {$sweep}.vfull[lo,hi]
    let ix = {$sweep}.ixfull[lo,hi]
    let iy = {$sweep}.iyfull[lo,hi]
    let iout = {$sweep}.ioutfull[lo,hi]
    setscale vdda
    let record = $bases[$k] + $h
    set name = "$&record"
    wrdata headroom_{$name}.txt vdda ix iy iout
  end
  setplot {$sweep}
end
.endc
.end

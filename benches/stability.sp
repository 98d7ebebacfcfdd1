* zarwatt stability: 0.5 uA Iy step at zero and the four full-scale inputs, every loop's feedback node
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
* the drawn core's extracted nets: the schematic's xs1.xa.y is xs1_xa_y there
save xdut.xcore.xs1_xa_y xdut.xcore.xs1_xb_y xdut.xcore.xs2_xa_y xdut.xcore.xs2_xb_y
let n = 0
foreach point 0 1 2 3 4
  if $point = 0
    alterparam ix=0
    alterparam iy=0
    alterparam diy=0.5u
  end
  if $point = 1
    alterparam ix=-10u
    alterparam iy=-10u
    alterparam diy=0.5u
  end
  if $point = 2
    alterparam ix=10u
    alterparam iy=-10u
    alterparam diy=0.5u
  end
  if $point = 3
    alterparam ix=10u
    alterparam iy=10u
    alterparam diy=-0.5u
  end
  if $point = 4
    alterparam ix=-10u
    alterparam iy=10u
    alterparam diy=-0.5u
  end
  reset
  tran 2n 2.5u 0 2n
  foreach loop xs1_xa xs1_xb xs2_xa xs2_xb
    let node = v(xdut.xcore.{$loop}_y)
    wrdata stability_{$&n}.txt node
    let n = n + 1
  end
end
let t_step = 1.01e-6
print t_step > stability_values.txt
.endc
.end

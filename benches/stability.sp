* zarwatt stability: 0.5 uA Iy step at zero and the four full-scale inputs, every loop's feedback node
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
save xdut.xcore.xs1.xa.y xdut.xcore.xs1.xb.y xdut.xcore.xs2.xa.y xdut.xcore.xs2.xb.y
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
  foreach loop xs1.xa xs1.xb xs2.xa xs2.xb
    let node = v(xdut.xcore.{$loop}.y)
    wrdata stability_{$&n}.txt node
    let n = n + 1
  end
end
let t_step = 1.01e-6
print t_step > stability_values.txt
.endc
.end

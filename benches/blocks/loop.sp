* zw_loop alone: DC transfer and small-signal response of one loop, output from an M12 copy
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias

* loop IB line, its cascode line and the level-shift line as in zw_core
xlr0 lr0 vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 vbl vcn lr0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld vbl vbl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc0 lc0 vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc1 vcl vcn lc0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcd vcl vcl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshd vshift vshift vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsc vshift vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn vshift vshift 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl vdda 0 vbn vcn vbp vcp vbl vcl vshift in s f zw_loop
iin 0 in dc 0 ac 1
xcp d in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
vd vdda d 0
vs s s2 0
.control
op
print v(s) v(xl.n1) v(in) v(xl.fg) v(xl.y) i(vd)
dc iin -20u 20u 10u
print v(s) v(xl.y) v(xl.fg) i(vd)
foreach idc -20u 0 20u
  alter iin dc=$idc
  ac dec 20 1k 1g
  let g=mag(i(vd))
  let g0=g[0]
  meas ac f3db when g=g0*0.7071 fall=1
  let pk = vecmax(g)/g0
  let gs=mag(v(s))
  let gs0=gs[0]
  let pks = vecmax(gs)/gs0
  echo "idc $idc g0 $&g0 peak $&pk speak $&pks"
end
.endc
.end

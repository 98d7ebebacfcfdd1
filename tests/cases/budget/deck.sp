* devices of each kind, size and multiplier for the offset budget tests
xa vdda 0 in pair
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
xm out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 mult=4
xc out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 m=2
xd0 out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
xd1 out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
xl out in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xk out in vdda vdda sky130_fd_pr__pfet_01v8 w=4
+ l=1
r1 out 0 1k
.subckt pair vdda vss in
xp in in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4
xq in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xr in vss sky130_fd_pr__res_high_po_0p35 l=10
.ends

* two loops' worth of devices for the offset budget tests
xa vdda 0 in pair
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
.subckt pair vdda vss in
xp in in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=9 l=4
xq in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends

* an instance with no width
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=4

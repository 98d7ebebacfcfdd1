* a width the budget cannot evaluate
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={2*wn} l=4

* a kind with no spread in the budget
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1

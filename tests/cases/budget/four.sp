* one device of each kind at a fixed bias; sens_four.txt is an excerpt of ngspice's sens i(vdn)
vdd vdd 0 1.8
vdn dn 0 0.9
vdp dp 0 0.9
vdl dl 0 0.9
vdq dq 0 0.9
vgn gn 0 1.0
vgp gp 0 0.6
vgl gl 0 0.65
vgq gq 0 0.7
xd dn gn dp gp dl gl dq gq vdd four
.subckt four dn gn dp gp dl gl dq gq vdd
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl dl gl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq dq gq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* zarwatt dual-translinear loop: VSG8 + VGS5 = VSG10 + VGS12, every bulk on its own source
.subckt zw_loop VDDA VSS vbn vcn vbp vcp in s

* bias pair at IB, 0.3 V overdrive keeps the edge device out of moderate inversion, M8 and M10 alike, M5 and M12 alike
xm5 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm8 y n1 s s sky130_fd_pr__pfet_g5v0d10v5 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58

* signal pair, input injected between them
xm10 in in s s sky130_fd_pr__pfet_g5v0d10v5 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm12 in in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* IB into M5
xpb0 pb0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpb1 n1 vcp pb0 pb0 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* IB out of M8, two stacked units twice: y is too low for a cascode at ss_cold
xnb0 nb0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb1 y vbn nb0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2 nb2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb3 y vbn nb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* level shift up from y to the feed gate, y sits below S at every corner
xsf VSS y fg fg sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xps0 ps0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xps1 fg vcp ps0 ps0 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* feed device, 2 IB at zero input and 3.25 IB at full scale, 0.5 V left at ss_cold
xmf s fg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* dominant pole at y, series resistor adds a zero near the crossover
xrz y yc VSS sky130_fd_pr__res_high_po w=1 l=12
xcc yc VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends

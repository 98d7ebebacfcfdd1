* zarwatt dual-translinear loop: VSG8 + VGS5 = VSG10 + VGS12, every loop device's bulk on its own source
.subckt zw_loop VDDA VSS vbn vcn vbp vcp vbl vcl vshift in s f

* bias pair at IB, M8 and M10 alike; M5 at M12's W/L with 2.25 times the area
* A W/L match is enough for M5: any error of its own is common to the four loops.
xm5 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm8 y n1 s s sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* signal pair, input injected between them, 0.3 V overdrive keeps the edge device out of moderate inversion
xm10 in in s s sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm12 in in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* M10 copy folded into an M12-sized diode, so IP + IN leaves with no term linear in the injected current
* Fold to VSS: S sits above VMID at ff_hot, so the copy cannot feed ocore directly.
xm10c f in s s sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfd f f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* IB into M5 from the core's own low-gm line, half the gm/I of a bias unit
* Cascode on vcl: without it xpb's VSD follows VDDA and gives 0.6 %/V of gain.
xpb pb vbl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbc n1 vcl pb pb sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* IB out of M8, two stacked units twice: y is too low for a cascode at ss_cold
xnb0 nb0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb1 y vbn nb0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb2 nb0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb3 y vbn nb0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level shift up from y to the feed gate at half a unit, y sits below S at every corner
xsf VSS y fg bw sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xps0 ps0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xps1 fg vcp ps0 ps0 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* supply-tracking shift: vshift's copy through xrs lifts xsf's well above its source
* Body effect raises xsf's VSG as VDDA rises: y 40 mV lower at ss_cold 3.0 V, 0.25 V lower at ff_hot 4.0 V,
* and M8's VSD follows VDDA less, which halves its share of the gain's supply sensitivity.
* About 130 kOhm keeps xsh in saturation at ff_hot 4.0 V. Only the well sits behind xrs, xcb ties it to the source at speed.
xsh bw vshift VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* twelve segments in series, each as tall as the zero resistor, to fit the feed row
xrs0 bw rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs1 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs2 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs3 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs4 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs5 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs6 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs7 rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs8 rs8 rs9 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs9 rs9 rs10 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs10 rs10 rs11 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrs11 rs11 fg VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xcb bw fg sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* feed device, 3 IB at zero input and 5.5 IB at the edge of the range
xmf s fg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* dominant pole at y, series resistor adds a zero under the crossover
* About 7 kOhm, 0.6 um wide to keep the feed row's height: the zero must lead where xmf runs at 5.5 IB
* and the crossover nears the poles at S and fg (ff_hot). More resistance lifts the gain above the zero,
* which takes the crossover into those poles where gm and resistors are both high (ss_cold).
xrz y yc VSS sky130_fd_pr__res_high_po w=0.6 l=12
* 3.2 pF keeps the crossover under the poles at S and fg; a larger one narrows the bandwidth from Iy
xcc yc VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends

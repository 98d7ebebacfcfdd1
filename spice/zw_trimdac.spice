* zarwatt trim DAC, (code - 31.5) x 40 nA into ocore, plus a half-LSB sink

* PMOS unit, 40 nA, cascoded from the bias line vcp
.subckt zw_trimdac_p1 VDDA pb vcp d
* longest bin, moderate inversion at 40 nA
xp a pb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the unit drain about 0.5 V below VDDA in every cell alike
xc d vcp a VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt zw_trimdac_p2 VDDA pb vcp d
x0 VDDA pb vcp d zw_trimdac_p1
x1 VDDA pb vcp d zw_trimdac_p1
.ends
.subckt zw_trimdac_p4 VDDA pb vcp d
x0 VDDA pb vcp d zw_trimdac_p2
x1 VDDA pb vcp d zw_trimdac_p2
.ends
.subckt zw_trimdac_p8 VDDA pb vcp d
x0 VDDA pb vcp d zw_trimdac_p4
x1 VDDA pb vcp d zw_trimdac_p4
.ends
.subckt zw_trimdac_p16 VDDA pb vcp d
x0 VDDA pb vcp d zw_trimdac_p8
x1 VDDA pb vcp d zw_trimdac_p8
.ends
.subckt zw_trimdac_p32 VDDA pb vcp d
x0 VDDA pb vcp d zw_trimdac_p16
x1 VDDA pb vcp d zw_trimdac_p16
.ends

* NMOS unit, 20 nA, cascoded from the bias line vcn
.subckt zw_trimdac_n1 VSS nb vcn d
xn a nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc d vcn a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt zw_trimdac_n2 VSS nb vcn d
x0 VSS nb vcn d zw_trimdac_n1
x1 VSS nb vcn d zw_trimdac_n1
.ends
.subckt zw_trimdac_n4 VSS nb vcn d
x0 VSS nb vcn d zw_trimdac_n2
x1 VSS nb vcn d zw_trimdac_n2
.ends
.subckt zw_trimdac_n8 VSS nb vcn d
x0 VSS nb vcn d zw_trimdac_n4
x1 VSS nb vcn d zw_trimdac_n4
.ends
.subckt zw_trimdac_n16 VSS nb vcn d
x0 VSS nb vcn d zw_trimdac_n8
x1 VSS nb vcn d zw_trimdac_n8
.ends
.subckt zw_trimdac_n32 VSS nb vcn d
x0 VSS nb vcn d zw_trimdac_n16
x1 VSS nb vcn d zw_trimdac_n16
.ends

* steering pair, minimum size (the largest weight is 1.28 uA)
* The PMOS dump holds the weight node near |Vtp| rather than at VSS, so it swings only
* about 0.5 V when the weight moves to ocore.
.subckt zw_trimdac_swp VDDA VSS s ocore on onb
xso ocore onb s VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd VSS on s VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt zw_trimdac VDDA VSS vbn vcn vbp vcp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b half halfb ocore

* reference, ten bias-unit devices in series on vbn
* The stack gives 0.88 uA, not 1.0 uA, within 1.5 % from ss at -40 C to ff at 105 C,
* so the diode bank takes 22 units, not 25, for 40 nA each. A full 10 uA unit into a
* 1:250 mirror chain would take twice the block's current budget.
* vbp is not used here.
xr0 pb vbn r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1 r1 vbn r2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 r2 vbn r3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr3 r3 vbn r4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr4 r4 vbn r5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr5 r5 vbn r6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr6 r6 vbn r7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr7 r7 vbn r8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr8 r8 vbn r9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr9 r9 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS diode bank, 22 units
xpd16 VDDA pb vcp pb zw_trimdac_p16
xpd4 VDDA pb vcp pb zw_trimdac_p4
xpd2 VDDA pb vcp pb zw_trimdac_p2

* NMOS bank, eight PMOS units into sixteen NMOS units
* The diode in series lifts the feed's drain toward mid-rail, where the output units work.
* With its drain at nb (0.75 V) the PMOS cell gives 11 % more at ff and 105 C, and the
* fixed sink would be 77 nA strong there.
* 320 nA charges nb's 80 gates within about 10 us of the bias starting; one unit took 75 us.
xpn VDDA pb vcp nf zw_trimdac_p8
xnl nf nf nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd VSS nb vcn nb zw_trimdac_n16

* binary weights, each steered to ocore or dumped
xw0 VDDA pb vcp s0 zw_trimdac_p1
xw1 VDDA pb vcp s1 zw_trimdac_p2
xw2 VDDA pb vcp s2 zw_trimdac_p4
xw3 VDDA pb vcp s3 zw_trimdac_p8
xw4 VDDA pb vcp s4 zw_trimdac_p16
xw5 VDDA pb vcp s5 zw_trimdac_p32
xs0 VDDA VSS s0 ocore t0 t0b zw_trimdac_swp
xs1 VDDA VSS s1 ocore t1 t1b zw_trimdac_swp
xs2 VDDA VSS s2 ocore t2 t2b zw_trimdac_swp
xs3 VDDA VSS s3 ocore t3 t3b zw_trimdac_swp
xs4 VDDA VSS s4 ocore t4 t4b zw_trimdac_swp
xs5 VDDA VSS s5 ocore t5 t5b zw_trimdac_swp

* fixed sink of 63 half-LSB units, the -31.5 LSB offset
xf32 VSS nb vcn ocore zw_trimdac_n32
xf16 VSS nb vcn ocore zw_trimdac_n16
xf8 VSS nb vcn ocore zw_trimdac_n8
xf4 VSS nb vcn ocore zw_trimdac_n4
xf2 VSS nb vcn ocore zw_trimdac_n2
xf1 VSS nb vcn ocore zw_trimdac_n1

* half-LSB sink, dumped to VDDA when half is low
xh VSS nb vcn sh zw_trimdac_n1
xsho ocore half sh VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshd VDDA halfb sh VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwpb pb VDDA 30f
cwnb nb VSS 30f
cwo ocore VSS 30f
.ends

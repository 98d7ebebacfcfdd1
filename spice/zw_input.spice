* zarwatt input stage: IX, IY into diodes biased at Idc = 15 uA, unit copies into the four loops
* i1a gets +(Ix+Iy), i1b -(Ix+Iy), i2a +(Ix-Iy), i2b -(Ix-Iy), positive into the node.
.subckt zw_input VDDA VSS vbn vcn vbp vcp IX IY i1a i1b i2a i2b

* Idc into IX, two PMOS units of W = 18 um
xpx0 px0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqx0 IX vcp px0 px0 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpx1 px1 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqx1 IX vcp px1 px1 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58

* IX diode, wide-swing cascode, 5 to 25 uA at no more than the unit's current density
xnxd0 nxd IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnxd1 IX vcn nxd VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Idc + Ix sunk from i1b, i2b and the PMOS diode
xnx10 nx10 IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnx11 i1b vcn nx10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnx20 nx20 IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnx21 i2b vcn nx20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnx30 nx30 IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnx31 pxd vcn nx30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS diode for Idc + Ix, wide-swing cascode
xpxd0 pxs pxd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpxd1 pxd vcp pxs pxs sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Idc + Ix sourced into i1a and i2a
xpx10 px10 pxd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpx11 i1a vcp px10 px10 sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpx20 px20 pxd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpx21 i2a vcp px20 px20 sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Idc into IY, two PMOS units of W = 18 um
xpy0 py0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqy0 IY vcp py0 py0 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpy1 py1 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqy1 IY vcp py1 py1 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58

* IY diode
xnyd0 nyd IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnyd1 IY vcn nyd VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Idc + Iy sunk from i1b, i2a and the PMOS diode
xny10 ny10 IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xny11 i1b vcn ny10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xny20 ny20 IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xny21 i2a vcn ny20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xny30 ny30 IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xny31 pyd vcn ny30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS diode for Idc + Iy
xpyd0 pys pyd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpyd1 pyd vcp pys pys sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Idc + Iy sourced into i1a and i2b
xpy10 py10 pyd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpy11 i1a vcp py10 py10 sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpy20 py20 pyd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpy21 i2b vcp py20 py20 sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* 2 Idc out of i1a from a replica of the IX source and diode
* Take Idc back through the same lineage that brought it in. Sinks from vbn differed from the
* vbp sources by 0.35 to 0.6 %, and that error e reached the output as Iin*e/(4 IB).
xpz0 pz0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqz0 zd vcp pz0 pz0 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpz1 pz1 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqz1 zd vcp pz1 pz1 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnzd0 nzd zd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnzd1 zd vcn nzd VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnz10 nz10 zd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnz11 i1a vcn nz10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnz20 nz20 zd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnz21 i1a vcn nz20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 2 Idc into i1b, four PMOS units of W = 18 um
xpb0 pb0 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqb0 i1b vcp pb0 pb0 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpb1 pb1 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqb1 i1b vcp pb1 pb1 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpb2 pb2 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqb2 i1b vcp pb2 pb2 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpb3 pb3 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xqb3 i1b vcp pb3 pb3 sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58

* pins and the runs to the core
cwx IX VSS 200f
cwy IY VSS 200f
cw1a i1a VSS 40f
cw1b i1b VSS 40f
cw2a i2a VSS 40f
cw2b i2b VSS 40f
.ends

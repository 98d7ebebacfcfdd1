* zarwatt core: two squarers and the subtractor, one common-centroid block
.subckt zw_core VDDA VSS vbn vcn vbp vcp i1a i1b i2a i2b ocore
xs1 VDDA VSS vbn vcn vbp vcp i1a i1b zw_squarer
xs2 VDDA VSS vbn vcn vbp vcp i2a i2b zw_squarer
xd VDDA VSS vbp vcp i1a i1b i2a i2b ocore zw_subtract
.ends

* zarwatt analog level: every analog block, trim code, calibration and averaging controls as ports
.subckt zw_analog VDDA VDDL VSS IBIAS IX IY VMID IOUT trim0 trim1 trim2 trim3 trim4 trim5 cal half cmp_clk avg hold d chop comp
xbias VDDA VSS IBIAS vcn vbp vcp zw_bias
xinput VDDA VSS IBIAS vcn vbp vcp IX IY i1a i1b i2a i2b zw_input
xcore VDDA VSS IBIAS vcn vbp vcp i1a i1b i2a i2b ocore zw_core

* controls up to VDDA
xls0 VDDA VDDL VSS trim0 t0 t0b zw_lshift
xls1 VDDA VDDL VSS trim1 t1 t1b zw_lshift
xls2 VDDA VDDL VSS trim2 t2 t2b zw_lshift
xls3 VDDA VDDL VSS trim3 t3 t3b zw_lshift
xls4 VDDA VDDL VSS trim4 t4 t4b zw_lshift
xls5 VDDA VDDL VSS trim5 t5 t5b zw_lshift
xlsc VDDA VDDL VSS cal calh calhb zw_lshift
xlsh VDDA VDDL VSS half halfh halfhb zw_lshift
xlsa VDDA VDDL VSS avg avgh avghb zw_lshift
xlso VDDA VDDL VSS hold holdh holdhb zw_lshift
xlsd VDDA VDDL VSS d dh dhb zw_lshift
xlsp VDDA VDDL VSS chop choph chophb zw_lshift

xdac VDDA VSS IBIAS vcn vbp vcp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b halfh halfhb ocore zw_trimdac
xsteer VDDA VSS ocore IOUT sense sum VMID calh calhb avgh avghb zw_steer

* averaging: integrator on the sum node, reference into or out of it
xint VDDA VSS IBIAS vcn vbp vcp VMID sum vint avgh avghb holdh holdhb zw_avgint
xref VDDA VSS IBIAS vcn vbp vcp sum VMID avgh avghb dh dhb choph chophb zw_avgref

* comparator, preamp on in calibration (sense) and in averaging (vint)
xpre VDDA VDDL VSS IBIAS vcn calh calhb avgh avghb sense vint VMID outp outm zw_preamp
xlatch VDDL VSS cmp_clk outp outm comp zw_latch

* ocore and sense cross the die between core, DAC and steering
cwo ocore VSS 80f
cws sense VSS 60f
.ends

* noise.txt format case for the measurement tests
* Run here with ngspice -b noise_wrdata.sp to rewrite noise_wrdata.txt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 3.3
vmid mid 0 0.3
vin gate 0 dc 1.2 ac 1
rpull vdd a 100k
xsink a gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fully-on switch, which the kit gives negative thermal noise
xswitch a vdd out 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload out sense 0 sky130_fd_pr__res_high_po w=1 l=20
vsense sense mid 0
* output current as a voltage, 1 V per A
hsense isense 0 vsense 1
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(isense) vin dec 5 1k 1meg 1
setplot noise1
wrdata noise_wrdata.txt all
.endc
.end

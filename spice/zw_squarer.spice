* zarwatt squarer: balanced pair of loops fed +Iin and -Iin, cancels Kp/Kn drift and odd-order errors
.subckt zw_squarer VDDA VSS vbn vcn vbp vcp ina inb
xa VDDA VSS vbn vcn vbp vcp ina sa zw_loop
xb VDDA VSS vbn vcn vbp vcp inb sb zw_loop

* injection nodes run to the input stage and the output copies
cwa ina VSS 30f
cwb inb VSS 30f
.ends

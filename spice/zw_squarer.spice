* zarwatt squarer: balanced pair of loops fed +Iin and -Iin, cancels Kp/Kn drift and odd-order errors
.subckt zw_squarer VDDA VSS vbn vcn vbp vcp vbl vcl vshift ina inb fa fb
xa VDDA VSS vbn vcn vbp vcp vbl vcl vshift ina sa fa zw_loop
xb VDDA VSS vbn vcn vbp vcp vbl vcl vshift inb sb fb zw_loop
.ends

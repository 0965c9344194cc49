* a buffer made of a resistor and two capacitors, for checks against hand calculation
.subckt rc_buffer A VGND VNB VPB VPWR Y
cin A VGND 20f
r1 A Y 10k
cy Y VGND 10f
.ends

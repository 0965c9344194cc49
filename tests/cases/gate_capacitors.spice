* capacitors in place of a device, from the gate to the drain or to the source, 2 fF per um of width
.subckt gate_drain d g s b w=1 l=1
c1 d g {2e-15*w}
.ends
.subckt gate_source d g s b w=1 l=1
c1 s g {2e-15*w}
.ends

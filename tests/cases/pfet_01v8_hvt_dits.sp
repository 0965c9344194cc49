* pfet_01v8_hvt, L = 0.45 um, W = 1 um, tt, 27 C; source and body on a 1.8 V rail
* the test puts the kit root in place of the placeholder on the .lib line
.lib ${kit}/libs.tech/combined/sky130.lib.spice tt
.option scale=1.0u
.temp 27

vs s 0 dc 1.8
vd d 0 dc 1.75
vg g 0 dc 1.8
x1 d g s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45

.control
set num_threads=1
set numdgt=15

* gate down from the rail at |Vds| = 0.05 V and 1.8 V
dc vg 1.8 0 -0.001
wrdata lin.dat i(vd)
alter vd dc=0
dc vg 1.8 0 -0.001
wrdata sat.dat i(vd)

* drain about |Vds| = 1.8 V with the gate on ground
alter vg dc=0
dc vd 0.02 -0.02 -0.001
wrdata out.dat i(vd)

op
print @m.x1.msky130_fd_pr__pfet_01v8_hvt[l]
print @m.x1.msky130_fd_pr__pfet_01v8_hvt[w]
.endc
.end

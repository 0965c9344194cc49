* nfet_01v8 at L = 0.15 um, W = 0.42 um: the card's wrapper beside the kit's, tt, 27 C
${models}
${card}
.option scale=1.0u
.temp 27

vd d 0 dc 0.05
vg g 0 dc 1.8
x0 d g 0 0 kicard__nfet_01v8 w=0.42 l=0.15
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
op
print @m.x0.m0[w] @m.x1.msky130_fd_pr__nfet_01v8[w]
print @m.x0.m0[nrs] @m.x0.m0[nrd]
print @m.x1.msky130_fd_pr__nfet_01v8[nrs] @m.x1.msky130_fd_pr__nfet_01v8[nrd]
print @x0:kicard__nfet_01v8__model[rsh]
showmod m.x1.msky130_fd_pr__nfet_01v8 : rsh
${prints}
.endc
.end

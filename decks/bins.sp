* kicard bins deck: the kit's bin parameters of ${flavour} at its judged geometries
${hashes}
${models}
.option scale=1.0u

vd d 0 dc 0
vg g 0 dc 0
vb b 0 dc 0

${instances}

.control
op
${readout}
.endc
.end

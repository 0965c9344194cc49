* kicard device deck: ${flavour} at ${temp} C, ${grid} grid
${hashes}
${models}
.option scale=1.0u
.option itl1=400 itl2=200 itl4=50
.temp ${temp}

vd d 0 dc 0 ac 0
vg g 0 dc 0 ac 1
vb b 0 dc 0

${instances}

.control
${analyses}
op
${readback}
.endc
.end

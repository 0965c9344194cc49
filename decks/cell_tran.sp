* kicard cell transients: ${cell} at ${corner}, ${models} models, ${count} points
${hashes}
${library}
.option scale=1.0u
* chgtol far under its default keeps the time step honest on sub-fF loads, where charge errors are tiny
.option reltol=1e-4 trtol=1 chgtol=1e-17 itl1=400 itl2=200 itl4=50
.temp ${temp}

${cards}
${netlist}

vpwr vpwr 0 dc ${vdd}
${fixture}

.control
setplot new
set scratch = $$curplot
let index = vector(${count})
${vectors}

${points}

setplot $$scratch
wrdata points.dat ${columns}
.endc
.end

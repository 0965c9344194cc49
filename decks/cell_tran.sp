* kicard cell transients: ${cell} at ${corner}, ${models} models, ${count} points
${hashes}
${library}
.option scale=1.0u
.option ${options}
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

* kicard cell truth table: ${cell} at ${corner}, ${models} models
${hashes}
${library}
.option scale=1.0u
.option itl1=400 itl2=200
.temp ${temp}

${cards}
${netlist}

vpwr vpwr 0 dc ${vdd}
${fixture}

.control
op
wrdata truth.dat ${vectors}
.endc
.end

* ${name}: ${count} lines of ${length} um in ${blocks} blocks each, line ${watched} watched at its far end
* active_, switching_, level_, rising_ and origin_ say what a run measures; no element reads them.
.param active_${tag}=0 switching_${tag}=0 level_${tag}=0 rising_${tag}=0 origin_${tag}=0
.param dx_${tag}=${dx}
${wires}
${sources}
${drivers}
${ladders}
${loads}

.subckt core pa_in pa_out vdd vss
xref vdd vss iout bias_reference
xpa pa_in pa_out vss power_stage
.ends core

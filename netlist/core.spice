.include bias_reference.spice
.include bias_mirror.spice
.include cg_feedback.spice
.include driver_stage.spice
.include power_stage.spice

.subckt core drv_in drv_out pa_in pa_out vdd vss vss_drv vss_pa

* bias
xref vdd vss iout_drv iout_pa iout_cg bias_reference
xmirror vdd vss iout_drv iout_pa iout_cg drv_in pa_in cg_bias bias_mirror

* cascode feedback bias
xfeedback cg_bias cg_drv cg_pa vss_drv vss_pa vss cg_feedback

* rf stages
xdrv drv_in drv_out cg_drv vss_drv vss driver_stage
xpa pa_in pa_out cg_pa vss_pa vss power_stage

.ends core

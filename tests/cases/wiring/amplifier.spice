.include coil.spice

.subckt bitkeel rf_in rf_out vss vss_drv vss_pa
xcore drv_in drv_out pa_in pa_out vss vss_drv vss_pa core
xld drv_out vss coil l=10n
.ends bitkeel

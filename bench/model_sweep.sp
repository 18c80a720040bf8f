bitkeel envelope model, CW amplitude sweep
.csparam amplitude_start={amplitude_start}
.csparam amplitude_stop={amplitude_stop}

vin_i in_i 0 0
vin_q in_q 0 0
npa in_i in_q out_i out_q fitted

.control
let step = (amplitude_stop - amplitude_start)/20000
dc vin_i $&amplitude_start $&amplitude_stop $&step
write model_sweep.raw v(in_i) v(out_i) v(out_q)
.endc
.end

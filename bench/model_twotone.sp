bitkeel envelope model, two tones at -2.5 and +2.5 MHz

* two equal tones make a real envelope, 2 tone cos(2 pi 2.5 MHz t)
vin_i in_i 0 sin(0 {2*tone} 2.5meg 0 0 90)
vin_q in_q 0 0
npa in_i in_q out_i out_q fitted

.control
tran 0.5n 1.3u 0 0.5n
write twotone_run.raw v(in_i) v(in_q) v(out_i) v(out_q)
.endc
.end

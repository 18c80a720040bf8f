.param fc=1.95e9 edge=2n
.param coarse_start=-20 coarse_step={20/9} coarse_hold=30n
.param ref_level=-25 ref_hold=40n step_hold=80n

* ngspice rejects conditionals whose branches call functions, so levels switch by min, max and u()
.func ramp(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func amplitude(d) {sqrt(0.4*exp(0.2302585093*d))}

* coarse pass, ten 30 ns levels from -20 to 0 dBm
.func coarse_index(t) {min(floor(t/coarse_hold), 9)}
.func coarse_level(k) {coarse_start + k*coarse_step}
.func coarse_previous(k) {amplitude(coarse_level(k - 1))*u(k - 0.5)}
.func coarse_envelope(t) {coarse_previous(coarse_index(t)) + (amplitude(coarse_level(coarse_index(t))) - coarse_previous(coarse_index(t)))*ramp((t - coarse_index(t)*coarse_hold)/edge)}

* fine pass, the reference level then n 1 dB steps centred on p
.func fine_index(t, n) {min(floor((t - ref_hold)/step_hold), n - 1)}
.func fine_level(j, p, n) {p - (n - 1)/2 + j + (ref_level - p + (n - 1)/2 - j)*u(-j - 0.5)}
.func fine_previous(j, p, n) {amplitude(fine_level(j - 1, p, n))*u(j + 0.5)}
.func fine_envelope(t, p, n) {fine_previous(fine_index(t, n), p, n) + (amplitude(fine_level(fine_index(t, n), p, n)) - fine_previous(fine_index(t, n), p, n))*ramp((t - max(ref_hold + fine_index(t, n)*step_hold, 0))/edge)}

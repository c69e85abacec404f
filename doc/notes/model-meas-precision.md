# ngspice meas keeps 7 significant digits

**Seen.** In a divider deck, `meas tran t when v(fb)=0.9 rise=k` gave edge
times such as 1.519624e-07 s and period differences that were multiples of
0.1 ps (`set numdgt=12` printed 7.997900000000e-09 and 7.998200000000e-09).
At 3 µs the same rounding is 1 ps, a fifth of the 5 ps lock figure.

**Cause.** A `meas` result is stored as it is printed, with 7 significant
digits, so an absolute edge time late in a run loses the picoseconds.

**Fix.** loop_behav measures each edge offset as one `meas ... trig v(ref)
val=vdd/2 rise=k targ v(fb) val=vdd/2 rise=k`: the difference is formed in
full precision before rounding, so a 0.2 ns offset keeps 1e-17 s. Each meas
is preset to an impossible 1 s first, since a failed meas keeps its old
value, and an offset beyond half a reference period is counted in
n_unpaired.

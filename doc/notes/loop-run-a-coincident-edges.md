# Loop: run A bounced ±6 ps at ff when ref and fb arrived together

**Seen.** Loop bench at ff, run A (behavioural VCO and divider, transistor
bias, PFD, pump and filter), 40 ps largest step and 220 ps edges, ngspice's
default tolerances: the offset settled smoothly to within 2 ps of zero by
1.6 µs, then jumped between −6 and +8 ps from cycle to cycle, so
lock_err_ps read 6.08 ps. At ss, where the same run settles at +53 ps, the
tail was smooth (a few fs a cycle). `.option chgtol=1e-16` alone left the
bounce; with `trtol=1` as well the ff tail moved by under 0.1 ps a cycle
and lock_err_ps read 0.33 ps over 2.1 µs (copies of run A's deck at ff).

**Cause.** Numerical. At ff the static offset is near zero, so the ref and
fb edges reach the PFD within a few ps of each other and the up and dn
pulses nearly cancel. With the default truncation tolerance the time step
across the two edges is set by whichever node moves most, and the few-fC
difference between the pulses came out wrong by as much as the pump
delivers in 6 ps. Run B (5 ps steps) showed no such bounce at ff.

**Fix.** Run A uses trtol=1 and chgtol=1e-16. It costs three times the
CPU of the defaults (1063 s against 370 s for about 2 µs), see the CPU
figures in the loop bench's note.

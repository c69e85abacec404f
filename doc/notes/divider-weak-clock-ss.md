# Divider: at ss the CML divider followed the input 1:1 below 4.6 GHz

**Seen.** Sweep deck built from the `divider` bench (ss, 0.3 V differential
peak, en rising at 1 ns): at 4.6 and 5.2 GHz the CML output ran at fin/2, but
at 3.4 and 4.0 GHz it ran at fin with ~0.2 V swing, and the TSPC chain
stopped. With 0.7 V differential peak (the VCO's minimum amplitude) it divided
from 3.4 to 5.2 GHz.

**Cause.** With 8 um clock devices and 100 fF coupling, the clock gates saw
only +-0.117 V; the clock pair never fully steered the tail, so the latch pair
behaved as an injection-locked ring whose lock range at ss (slower latches)
covered fin/2 only near 4.6 GHz, and locked 1:1 below.

**Fix.** Clock pair 12 um (near weak inversion at 175 uA, so ~0.2 V
differential switches it fully) and 140 fF coupling capacitors; the
clock-bias replica scaled with it. At ss, 0.3 V peak now divides at 3.4, 4.0,
4.6 and 5.2 GHz. Cost: the input capacitance a side rose from ~23 fF to
~32 fF (bench figure cin_ff).

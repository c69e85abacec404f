# VCO: class B and class C differ little in conduction and swing per mA (open)

**Seen.** The vco bench at the 9 points, M1's conduction angle (share of
the cycle above 10 % of its peak) and amplitude per mA of core current:

| point | class B | class C | per mA, B | per mA, C |
|---|---|---|---|---|
| tt 27 C | 57.8 % | 56.2 % | 0.217 V/mA | 0.219 V/mA |
| ss 125 C | 64.6 % | 57.0 % | 0.197 V/mA | 0.207 V/mA |
| ff -40 C | 55.1 % | 55.3 % | 0.227 V/mA | 0.234 V/mA |

The class step lowers L3's tap by 0.39 V (1.3 times the bias's 0.30 V
step) and the tail follows it, which gives the drains 0.3 V more headroom
in class C; the conduction narrows by 0-8 points and the swing per mA
rises by 1-5 %.

**Cause.** With the tail held at 2f0 by its tank (R-3) the two sides'
currents cannot carry much second harmonic, so each device conducts close
to half the cycle in either class; narrow class-C pulses need a tail
capacitor, which the tail tank rules out. With the core held by its gate
bias over a grounded tail the class-C state had no stable swing
(vco-gate-bias-hard-onset).

**Attempts.** 1: gate-biased core over a grounded or resistor tail: 50-60 %
in both classes, unstable below threshold. 2: current-fed tail under the
tail tank with the class level on L3's tap (these figures). Open.

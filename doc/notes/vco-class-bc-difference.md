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

**Attempt 3.** The class-C level moved either way from 0.80 V. Development
decks cut from the vco bench (its start-up, then the lock and class-B
runs at code 4 and vmid, which is 4.23 GHz at ff -40 C, so not the lock
code), and the vco bench at ss 125 C:

| class-C level | run | conduction B / C | swing per mA B / C | core in class C |
|---|---|---|---|---|
| 0.80 V (landed) | dev deck, ff -40 C | 55.2 / 56.1 % | 0.215 / 0.223 V/mA | 4.71 mA |
| 0.70 V | dev deck, ff -40 C | 55.2 / 54.9 % | 0.215 / 0.229 V/mA | 4.64 mA |
| 0.85 V | `signoff sim signoff/olas.toml vco --corner ss --at temp=125` | 67.8 / 59.3 % | 0.167 / 0.184 V/mA | 4.62 mA |

At ff -40 C a lower level turns the widening into a narrowing of 0.3
points and raises the swing per mA by 6.5 % over class B, against 3.7 %.
The same step lowers the tail with the tap, and at ss 125 C the tail
source is already in triode at the band's end (vco-current-and-swing-at-band-ends),
where the higher level is what gives the swing. The class level cannot
serve both, and none of the three changes is landed. The conduction in
class C stays near half the cycle in every run, which fits the cause
above.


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


**At one current.** The figures above compare class B on its own mirror
(2.4 mA in Mt, about 2.7 mA in the core) with class C at 4.5-5.2 mA, so
the class and the current moved together (the design review, R-22). The
vco bench now reads class B in the class-C lock run's transient, with the
tail source's gate held where the core draws the class-C current, and
both classes settled (vco bench at the 9 points, efc300a, table in the
VCO document). At ss 125 C:

| run | core mA, C / B | conduction C / B | swing per mA C / B |
|---|---|---|---|
| class B at half the current, d41d3aa (`signoff sim signoff/olas.toml vco --corner ss --at temp=125`) | 4.60 / 2.1 | 59.5 / 67.8 % | 0.184 / 0.167 V/mA |
| class B at the class-C current, efc300a (`signoff sim signoff/olas.toml vco --corner ss`) | 4.55 / 4.56 | 58.8 / 59.0 % | 0.184 / 0.181 V/mA |

At ff -40 C the same two runs (`--corner ff --at temp=-40` at d41d3aa, and
`--corner ff` at efc300a) read 5.18 / 3.5 mA, 57.1 / 55.9 % and 0.202 /
0.198 V/mA before, and 5.17 / 5.16 mA, 55.7 / 49.6 % and 0.202 / 0.192
V/mA at one current.

The 8.4-point narrowing was the current, not the class. At one current
class C moves M1's conduction by -1.1 to +0.5 points and raises the swing
per mA by 1.6-5.0 % over the 9 points. At ff -40 C class B reads 6 points
narrower, because its drains run into triode at the peak and the current
dips to 0.16 mA in the middle of the pulse, under the 10 % threshold.
That fits the cause above: with the tail held at 2f0 neither class can
narrow the pulse. The class-C mode of R-22 (the tail an AC ground at 2f0
in class C, wider pairs, a larger gate swing) waits for the
specification.

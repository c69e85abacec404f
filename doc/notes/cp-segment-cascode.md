# cp: one shared cascode made up and dn differ by 1.9 %

**Seen.** DC deck of the pump alone at tt, code 6: up 141.0 µA, dn 143.7 µA at
out = 0.9 V (1.9 %, close to the 2 % limit before any corner).

**Cause.** The sink units were switched by the code but their cascode was one
device of 16 units. With 7 units on, the cascode ran at 7/16 of the reference's
current density, its Vgs was lower and the units' drains sat at 0.13 V while the
reference unit's drain was at 0.09 V (in triode). The same on the pfet side.

**Fix.** Each code segment has its own cascode (1, 1, 2, 4, 8 units), so every
unit runs at the reference's density and drain voltage whatever the code; the
wide-swing bias was also retuned (reference sink drain 0.16 V). pfd_cp bench:
mismatch 0.50 % tt, 0.95 % ss, 0.47 % ff, worst over out = 0.4 V, vdd/2,
vdd − 0.4 V.

# VCO bench: L3's tap started every point 0.1-0.2 V off its level

**Seen.** The pn bench at ss (`signoff sim signoff/olas.toml pn --corner
ss`) failed its FM check on L3's tap: the tap moved 11.1 mV in its
transient where its operating point had given 2.16 mV, and the settled
runs held the tap at 1.18 V in class C, where 1.3 times the bias's vint
is 0.99 V. A development deck at ss 125 C (code 4, vmid, class C, from
the operating point) showed the tap at 1.10 V after 30 ns, 1.04 V after
60 ns and 0.98 V after 200 ns, and the amplitude at 0.92, 0.87 and 0.80 V
with it.

**Cause.** Every bench run starts from a DC operating point. With no swing
there the amplitude loop drives Mt's gate to its rail, so the core drew
8.3 mA, M3/M4 drew 4.1 mA from L3's tap, and the tap's regulator (gg at
0.22 V) left the tap short of its level. In a transient the regulator
(1 pF at gg, 5 pF at gbias, a 20 uA amplifier) then takes 100-200 ns to
come back, longer than a bench point (4.5 ns) or a settled run (22 ns).
The vco bench carried only Mt's gate from run to run, so its settled
figures (amplitude 0.92 V and 4.69 mA at ss 125 C) were read with the tap
still 0.1 V high.

**Fix.** In the level, Mt's gate is held under a replica's (about 10 mA at
the V/R current), so the DC operating point no longer runs the core at its
rail: at ss 125 C it drew 5.8 mA there with the tap 11 mV from its level,
and the pn bench's FM runs start from a sane point. In the bench, every run
takes the loops' state (Mt's gate and drain, gbias and gg) by `.ic` from the
start-up run at the first count window, where the reset code has been in
class C for 190 ns. A state carried from each short point to the next
drifted instead: the swing after each kick grew to 1.1-1.4 V, and at the
top of the window the varactors turned that into 15-25 MHz. The runs that
report the swing and current (the 4.00 GHz code and the band's ends) are
100 ns long at the start-up's step.

# VCO: from reset the core started in the gate coil's mode on a low rail

**Seen.** The whole olas_pll started as the logic starts it, every enable
low with the supply up, en_bias at 10 ns and en_vco after ready (start-up
bench at 10c5d30, ff -40 C 1.89 V, cells before the fix): the gate coil
oscillated at 16.2 GHz from 65 ns to 1195 ns after en_vco, the first window
counted 102 on code 8 against 63.5 in its own mode, bit 3 was kept, code 12
counted 81 against 60.0, L1's tap stood 72 % under its settled value when
the first window opened, and the search ended on code 12, 247 MHz under
4.00 GHz, where its bound allows 56 MHz. The model bench from reset failed
at the same point on the same cells: its start-up run ended outside 0.1 %
of the settled frequency. The vco, model and pn benches had never shown
it, because each solved its operating point with the bias enabled, so the
tap had settled before en rose, and the model's lock time started the VCO
from its settled code table.

**Cause.** L1's tap follows a native device whose gate is the replica
filtered by Rf (about 90 kOhm) onto Cf (about 30 pF). The replica runs on
ivco, which exists only once en_bias is high, and it can source about
15 uA through about 77 kOhm of its own, so Cf charges over microseconds
(Rf and Cf alone are 2.7 us). On a low tap M1/M2 give the tank too little
gain, and M3/M4, cross-coupled on L3, start the gate coil's mode. The first
coarse window then counts the divider's run in that mode, and the search's
binary decisions cannot undo a wrong first one.

**Fix.** While en is low a follower amplifier (8 x ivco tail, nfet pair on
vgr and vgf, pfet switch onto Cf) copies the replica onto Cf. With en high
it carries no current, so the rail's noise filter, the power in operation
and the loop are as before. Its offset settles through Rf and Cf after
en rises; the model bench reads the VCO's slope on the filter node and
carries the rest into the search and the lock time. After the fix the start-up bench started
the core in its tank mode at the seven points it ran to the end, with
every count within 0.12 of its own mode and the search's ends inside
their bound by 19.8 MHz or more (Start-up from reset); the six other
points at -40 C ran past the bench's time-out and stay open.
The model bench at the 9 points (.ci/run on a clean clone of 0338d5e)
put the filter node within 27 mV of its settled value at en_vco, which
moves the 4.00 GHz frequency by 0.25 MHz or less over the first window,
and gave 6.90 to 9.12 us from reset to lock.

The bench first compared ready with a control-block vector in `stop when`,
which ngspice reads as a node name: the run never paused and ran on with
the VCO off. Its stop conditions now compare with numbers, and a test
holds that.

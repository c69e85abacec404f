# Loop: the pump's up current needs 80 to 150 ns after en_cp

**Seen.** Loop bench, run T at tt (code 6, vctrl preset 0.974 V, reference
0.25 ns ahead of fb when en_cp rises): the offset grew from +254 ps to
+550 ps over the first 0.12 µs before the loop pulled it back, and vctrl
fell 40 mV while the reference led. A pump deck alone (the cell with the
bias's iref, up held on, out held at 0.98 V, en stepped at 5 ns, tt) gave an
up current of 0.1 µA at 20 ns, 1.5 µA at 40 ns, 103 µA at 80 ns and
139.6 µA at 150 ns, against 140 µA settled.

**Cause.** Traced in the pump's own enable deck (note cp-enable-kick). The
unit gates were never switched to the rails, as this note first said. With
en and hold both low the up reference was off and vbp rose to 1.39 V, and a
segment that stops gives back part of its channel charge to its bias nodes
when it starts again. The loop bench held hold low while en_cp was low, which
the sequencer never does, so the kick it saw was mostly the first cause.

**Fix.** The pump now keeps its selected units running into the dump while
en is low, so en only moves them to the output (note cp-enable-kick). With
en alone the up current is within 1 % 28 ns after en at tt (was 293 ns).
With hold falling as en rises, as the logic's CLOSE does, the enable deck
first read 96 ns at tt, 185 ns at ss and over 300 ns at ff. That was the
trapezoidal integration ringing on the hold switches' gate charge; with Gear
integration the same deck reads 19.6, 23.2 and 23.0 ns (note
cp-close-turn-on, pfd_cp bench at d6fb6ea). The loop
bench keeps the kick out of the lock error, which judges a loop started from
preset codes and voltages with a phase error:

- runs B and T start with en_cp high from the operating point (the pump's
  sources settled) and the divider held off until the reference can be
  placed against fb's first edge;
- run A has the PFD's enable apart from the pump's, so its pump is on from
  the operating point and its PFD is enabled half a period before the first
  pair.

What is left of the kick belongs to the pump's close-loop sequence and
lengthens the lock time the model predicts, which has no term for it.

# Loop: the pump's up current needs 80 to 150 ns after en_cp

**Seen.** Loop bench, run T at tt (code 6, vctrl preset 0.974 V, reference
0.25 ns ahead of fb when en_cp rises): the offset grew from +254 ps to
+550 ps over the first 0.12 µs before the loop pulled it back, and vctrl
fell 40 mV while the reference led. A pump deck alone (the cell with the
bias's iref, up held on, out held at 0.98 V, en stepped at 5 ns, tt) gave an
up current of 0.1 µA at 20 ns, 1.5 µA at 40 ns, 103 µA at 80 ns and
139.6 µA at 150 ns, against 140 µA settled.

**Cause.** en = 0 (and hold = 1) turn the pump's sources off by switching the
unit gates to the rails. When en rises, the gates of all the up units (about
5 pF at the default code) are connected to vbp, which holds 1.8 pF, and the
20 µA reference has to recharge them: the up side comes back in roughly
100 ns, the down side faster. For those 100 ns every PFD reset pulse gives
net down charge, so closing the loop kicks it as a phase step of about
+250 ps would.

**Fix.** In the pump (its owner's cell): keep the sources biased while the
loop is open and steer their current to the dump node, or hold the unit
gates at vbp and vbn with their own switches, so that en_cp only starts the
PFD and the steering. Until then the loop bench keeps the kick out of the
lock error, which judges a loop started from preset codes and voltages with
a phase error:

- runs B and T start with en_cp high from the operating point (the pump's
  sources settled) and the divider held off until the reference can be
  placed against fb's first edge;
- run A has the PFD's enable apart from the pump's, so its pump is on from
  the operating point and its PFD is enabled half a period before the first
  pair.

The kick stays open until the pump is changed. It belongs to the pump's
close-loop sequence and lengthens the lock time the model predicts, which
has no term for it.

# pn: .ic held the varactor gates against an FM step

**Seen.** Hand run of `pnoise.estimate` at ss 125 °C (code 4, vctrl
0.80 V, effort "model"): a step sized for 10 mV on ladder tap vb1
(0.31 µA into 32.6 kΩ) moved the tap by 2.2 mV in the measurement window.
A plain operating point with the same step gave the full 10.2 mV.

**Cause.** Every run starts from the settled mean of each MOSFET node by
.ic, so the varactor gates (MOSFET nodes, 20 kΩ from the tap) were held at
their unstepped values during the operating point, and loaded the tap.
They then recover through 20 kΩ and about 0.8 pF, far slower than the run.

**Fix.** Each FM run is its own ngspice run whose .ic is the settled value
plus the DC shift that its step gives each node (operating points with the
step, in the operating-point session). A run that moves its node by less
than a fifth of that shift fails the bench.

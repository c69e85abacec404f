# outbuf: duty loop that did not converge (three faults)

**Seen.** Bench `outbuf`, ngspice runs of 60–80 ns while the duty loop was
being designed.
1. tt and ff: the operating point came out as ap = 336 V and vc = -2.3 V
   (a false solution), so the transient never toggled.
2. ss: vc stayed at 0.84 V with the sense node 40 mV below vdd/2, and duty
   was 46–48 %.
3. ss: a faster loop (0.2 pF integrator, 50 kOhm Rc, double OTA current)
   hunted, and clkp stopped toggling for stretches.

**Cause.**
1. The res_xhigh_po resistors (sense, reference and Rc). The same netlist
   with res_high_po converges to the right point after gmin stepping.
2. The OTA's pfet mirror was w = 2, l = 2. At ss its diode needed 1.26 V,
   which left pd at 0.45 V and the OTA without gain or output range.
   Separately, current injected at S1's input is divided by S1's own
   feedback gain. The correction acts through S1's output level, so the
   loop gain is about gm·Rf/2.
3. At ss the chain's duty changes steeply with S1's bias near the point
   where the pulses vanish. A high loop gain then overshoots past that point.

**Fix.** Only res_high_po is used. The OTA mirror is w = 8, l = 1 and the
pair lvt w = 4, l = 1, on a ~12 uA tail. The loop is kept slow: 0.8 pF on
vc, 100 kOhm Rc and a 2 ns sense pole. A pfet/nfet current injection into
S1's input was tried and dropped for the same reason as in fault 2.

**Later change.** The ss, −40 °C fix (note "the chain stops at ss, −40 °C")
made the OTA mirror pfet_01v8_lvt (w = 8, l = 1), its tail ~25 uA, and vc's
capacitor 1.6 pF: at −40 °C the loop hunted with 0.8 pF and ran out of
correction with 12 uA.

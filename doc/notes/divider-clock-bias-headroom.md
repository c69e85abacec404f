# Divider: CML clock-pair bias left the tails in triode

**Seen.** First cut of olas_cml_div2, operating point at tt (a private copy of
the `divider` bench deck): the clock gates' bias, made by two stacked
diode-connected lvt nfets at 25 uA, sat at 1.61 V. With the data pair's
source near 0.9 V the clock pair was in triode, and the CML outputs never
toggled. A second try with a triode replica of the tail under the clock
replica gave 0.94 V, but the tail nodes fell to 0.05 V and the latches took
0.65 mA in place of 1.4 mA.

**Cause.** The lvt nfet here needs about 0.7 V of Vgs at 10-30 uA/um, so two
stacked diodes give two full Vgs, far more than the clock pair plus the
tail's Vdsat. The triode replica pins its Vds at a value that depends on how
far it is into triode, so it sets no useful margin.

**Fix.** vcb = Vgs of a clock-device replica (same current density as the
clock pair at balance) over a 50 uA x ~5 kOhm poly resistor (~0.25 V), and the
tails at 10 uA/um (70/0.3 for 0.7 mA) so their Vdsat is ~0.12 V. The tails now
sit at ~0.22 V and carry their 0.7 mA at tt, ss and ff.

# Loop: run B's step response 23 % off the model at ff

**Seen.** Loop bench at ff (−40 °C, 1.89 V), run B's folder from the run at
80fbf97 that signoff stopped at its time-out, read with the bench's own
step_gap: 23.32 % of the 0.5 ns step between run B and the model's
step_response, against 7.55 % at ss and 4.32 % at tt read the same way. The
limit is 20 %.

**Cause.** The model's Kvco. The bench takes it from the fit of three VCO
bench points (186 MHz/V at ff), and the whole deck's VCO does not follow
those points: run B's reference had to run +6241 ppm off 125 MHz to match fb
at the preset vctrl, the largest of the three corners, and at tt the whole
deck's Kvco was 285 MHz/V against the fit's 245.

**Measurement.** Open-loop runs of run T's deck at ff (code 7, pump off,
tank over 50 to 80 ns, by hand with the ff run's header and cells):

| vctrl | tank |
|---|---|
| 0.794 V | 3990.08 MHz |
| 0.854 V | 4006.97 MHz |
| 0.884 V | 4015.86 MHz |
| 0.944 V | 4034.36 MHz |

Across run B's vctrl (0.884 to 0.944 V) the whole deck's Kvco is 308 MHz/V,
against the fit's 186. step_gap on the same run B reads 2.69 % with 308 MHz/V
in the model and 4.18 % with the 282 MHz/V of 0.794 to 0.854 V. The gap is
the model's Kvco, not the loop.

**Fix.** Not in the bench yet. step_gap should take the whole deck's Kvco at
run B's vctrl, measured as run T's open-loop runs do, rather than the fit's.
The fit's Kvco at ff is 40 % under the whole deck's. Whether the model
bench's own Kvco, taken from the VCO deck alone, is off in the same way was
not checked.

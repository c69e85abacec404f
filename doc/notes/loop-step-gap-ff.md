# Loop: run B's step response 23 % off the model at ff

**Seen.** Loop bench at ff (−40 °C, 1.89 V), run B's folder from the run at
80fbf97 that signoff stopped at its time-out, read with the bench's own
step_gap: 23.32 % of the 0.5 ns step between run B and the model's
step_response, against 7.55 % at ss and 4.32 % at tt read the same way. The
limit is 20 %.

**Cause.** Not traced. The model takes Kvco from the VCO bench's points (186
MHz/V at ff), while the whole deck's VCO runs off those points: run B's
reference had to run +6241 ppm off 125 MHz to match fb at the preset vctrl,
the largest of the three corners. At tt, the only corner where it was
measured, the whole deck's Kvco was 285 MHz/V against the fit's 245. A model
Kvco that low changes the response's speed, so the gap may be the model's
parameter rather than the loop.

**Fix.** None yet. The next step is to give step_gap the whole deck's Kvco,
measured as run T's open-loop runs do at the corner, and see whether the gap
stays.

# pn: FM sensitivities taken as total derivatives counted the ladder twice

**Seen.** First whole estimates (`pnoise.estimate` by hand at ss 125 °C on
the header and netlist of `signoff sim signoff/olas.toml pn --corner ss`,
code 4, vctrl 0.80 V, effort "model"): the FM nodes were the ladder taps
vb1..vb4, vh and vlo, each with ∂f/∂v from a current step into the tap, and
their noise summed with its correlations. The FM part came to −99.9 dBc/Hz
and the whole estimate to −99.7 dBc/Hz, with single taps at −109 to −113.

**Cause.** A current step into one tap moves every other tap of the same
resistor string, so each measured Δf/Δv was a total derivative. Weighting
each tap's noise by it and adding them coherently counted a resistor's
noise once through every tap it moves.

**Fix.** The FM nodes are now the nodes whose voltage sets a tank
capacitance (the varactor gates gvp/gvn and the bank switch nodes, a pair
sharing one sensitivity by symmetry), and their sensitivities are solved
together from the shifts that every step leaves on all of them, so each
holds the others. Nodes that move the amplitude (the L3 tap's driver, the
core current) keep their total derivative, because the rectified bias
nodes follow them. Same point: −106.5 dBc/Hz. A test (`fm_partials` on a
coupled synthetic case) checks the solve.

# pn: q_max read from the kicks' voltage jump depends on the phase

**Seen.** `signoff sim signoff/olas.toml pn --corner ss`, first runs: the
tank capacitance read as each kick's charge over the jump it left against
the run without kicks ranged 0.70 to 1.10 pF over the cycle; read from
quadratics through the samples on both sides of the kick it was a steady
0.58 pF at 200 steps a cycle and 0.66 pF at 80. The two efforts then gave
ISF rms values 14 % apart for the same phase noise.

**Cause.** Within the kick's 2.5 ps the charge lands on the capacitance
that is directly on the tank. The bank and varactor capacitors sit behind
their switches' and channels' resistance and take their share over the
next picoseconds, and the devices' own capacitance moves over the cycle.
The phase noise does not depend on it (q_max cancels: only Δφ/Δq enters),
but the printed ISF does.

**Fix.** q_max = A/(ω0² L1) with L1's differential 1.5 nH: the charge
swing on the capacitance that resonates L1 at the carrier, a fixed
normalisation, so Γ peaks near 1 as for an ideal tank (1.05 in the full
run). The kick capacitance is no longer measured.

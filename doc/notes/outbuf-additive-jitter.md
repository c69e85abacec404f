# outbuf: additive jitter over budget (estimate)

**Seen.** The outbuf deck now prints `jitter_fs`, the buffer's additive
jitter a clock edge. At crossing ss_cold
(`signoff sim benches/crossings.toml outbuf --corner ss_cold`) it is
242 fs (pre-amplifier 72 fs, S1 231 fs), against 50 fs. At tt
(`signoff sim signoff/olas.toml outbuf --corner tt`) it is 156 fs
(74 and 137 fs), at ss 125 °C 274 fs and at ff −40 °C 93 fs.

**What the figure estimates.** ngspice has no periodic noise analysis and
its devices are silent in transient, so the deck uses the usual threshold
estimate, jitter = noise voltage / slew, at the two nodes that still slew
slowly:
- the pre-amplifier's output (op − on), a linear CML stage that is at its
  crossing when balanced;
- S1's output (x1p − x1n), which rests at its own trip.

The noise is `.noise` at the deck's operating point with the input at its
common mode, integrated from 1 kHz to 40 GHz, and the slew is read at the
node's differential crossing in the 4.00 GHz run. The two parts add in
power. The figure is the noise of every edge over all frequencies, so it is
larger than the share that falls inside 10 kHz–60 MHz. It also counts the
150 Ω source resistors and the duty loop's noise at x1, and at the
operating point S1 has its full small-signal gain, which it has for only
part of a real edge. S2 to S4 are left out, so their share is missing. The figure is an
estimate, not a simulated random jitter.

The measurement has a known-answer test on two RC pairs, where the noise is
2kT/C and the slew is that of the filtered sine, and a test that a node with
no crossing prints no figure.

**Not mended.** The budget needs S1's noise or its slew improved about
fivefold, or an estimate of the share inside the band. Neither was done.

The figures above are for the mended cell with the earlier deck. That cell
is now in place, and the outbuf bench (`signoff sim signoff/olas.toml
outbuf --corner C --at temp=T` at 55bf59c) gives 90 fs at ff −40 °C to
269 fs at ss 125 °C, 152 fs at tt 27 °C. S1's part is 73–250 fs and the
pre-amplifier's 53–99 fs (Olas blocks, Output buffer). The tank's
impedance now includes half of L1 and its tuning capacitance, which
changes the pre-amplifier's part by a few fs (72 fs against 74 fs at tt).

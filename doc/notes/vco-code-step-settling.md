# VCO: a bank bit that turned off floated near 0 V

**Seen.** The vco bench with the search's timing (`signoff sim
signoff/olas.toml vco --corner tt --at temp=27`, first run with the code
step): code 8 to code 4 at vmid, read 32 ns after the change, came out
13.0 MHz under the settled frequency of code 4. A development deck of the
same step (tt, 27 C, class C) showed the MSB's switch nodes at -0.02 V for
70 ns after the bit went off, against 0.9 V (vh) in a DC operating point.
The nodes of the bit that turned on settled with a time constant near
27 ns.

**Cause.** Each bit's switch nodes are biased by an inverter on the level
ladder (vh 0.9 V when off, vlo 0.18 V when on). The inverter's pfet had its
source at vh and its gate at 0 V, so 0.9 V of gate drive: a standard pfet
(threshold near 0.9 V) hardly conducts, and a bit that turned off stayed
where the on state had left it, pumped around 0 V by the tank's swing. A DC
operating point reaches vh anyway, so the code table never showed it. The
nodes also reached their levels through 39 kOhm on the MSB's 0.7 pF a
side, and the shared levels had 0.5 pF against the 1 pC that the MSB's
nodes take when they move.

**Fix.** An off bit reaches vh through an nfet gated by the bit's
complement (an inverter a bit), the node resistors are 10 kOhm (7 ns on the
MSB's nodes), and vh and vlo hold 10 pF each (MOS, inverted at their own
level). The same development step then put the MSB's nodes at 0.71 V after
24 ns and the frequency within 0.2 MHz of its final value 32 ns after the
change. The bench's figure after the fix is in the VCO document.

With the fix the vco bench reads the trial code (8 to 4) within 0.5-5.4 MHz
of its settled frequency 32 ns after the change, and the reset code within
0.9-5.1 MHz of its own when the first window opens (tt 27 C, ss 125 C,
ff 125 C, ff -40 C, `signoff sim signoff/olas.toml vco --corner C --at
temp=T`); one count of a 128-cycle window is 31 MHz. The 9-point figures
are in the VCO document.

# VCO bench: later vctrl points ran from a wrong starting state

**Seen.** `signoff sim signoff/olas.toml vco --corner tt --at temp=27`, first
full run: every code's first vctrl point (0.4 V) was right, but later points
of codes 8-11, 13 and 15 ran at ~3.9 GHz with 0.15-0.35 V whatever the code,
and codes 6, 7, 12 and 14 jumped. overlap_min_pct came out at -6857 %.

**Cause.** The deck looped `alter` + `tran` in one ngspice session with
`destroy all` between runs. The second transient did not start from a true
operating point: at t = 0 the tail and vtail differed by 0.37 V although L4
joins them (a DC short), so the core started with the tail source in triode.

**Fix.** `reset` before each `alter` and `tran` in the loop: every point then
starts from its own operating point (checked on code 8: tail and vtail
equal at t = 0, and vctrl 0.9 V gave 3880 MHz, 0.73 V, as the single deck).

# Sequencer: a bank override written in the CLOSE cycle was lost

**Seen.** The logic bench's case override_in_close, run on the RTL of
d41d3aa, places a BANK write so that the sequencer takes it in the one
clk_half cycle of CLOSE. The BANK register then read override code 9, but
the loop stayed on the searched code 8 and locked there (the design review,
R-32).

**Cause.** A BANK or CTRL write reaches the sequencer as a toggle through a
two-flop synchroniser. The held values are loaded on the cycle the toggle
is seen, and override_changed is high in that cycle only. SEARCH, WAIT_LOCK
and LOCKED turned it into a new search, but CLOSE went on to WAIT_LOCK
unconditionally, so the change was taken into the held copy and never acted
on.

**Fix (c05b24c).** CLOSE goes back through the relock path like the other closed
states: with the override enabled it closes again on the override code,
otherwise it searches. The same case then locks on code 9, 12 windows after
the second CLOSE (`signoff sim signoff/olas.toml logic` at c05b24c).

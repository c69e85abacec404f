# Watchdog: a switch to a stopped reference never set ref_lost

**Seen.** The logic bench's case switch_to_stopped_ref_b, run on the RTL of
d41d3aa, locks on ref_a and then selects ref_b, which never runs. hold was
asserted and locked cleared (clk_half is held in reset), but STATUS read
0x10: ref_lost never rose (the design review, R-36).

**Cause.** The fb-domain watchdog was held for as long as clk_half was in
reset. A switch releases that reset only on the second edge of the new
reference, so with the new reference stopped the hold never ended and the
watchdog never counted.

**Fix (c05b24c).** The watchdog is held only while the switch itself is in progress,
that is while switch_hold is set (from the SPI write until both mux enables
are off). After that the new reference has the watchdog's 16 fb cycles to
restart clk_half's heartbeat. In the bench's six switch cases the count
reached at most 7, and the switch to the stopped ref_b sets ref_lost
(`signoff sim signoff/olas.toml logic` at c05b24c).

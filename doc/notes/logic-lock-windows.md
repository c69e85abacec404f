# Lock detect: four windows cannot see a 1e-3 frequency error

**Seen.** `signoff sim signoff/olas.toml logic --corner tt` with
LOCK_WINDOWS = 4: failures = 2 of 54. With fb off by +1e-3 the logic
asserted locked 4.04 lock windows after CLOSE and kept it for the 16 windows
watched (no loss of lock flagged). With fb off by -1e-3 it asserted locked
6.04 windows after CLOSE. The ±5e-3 cases never locked, as required.

**Cause.** A 1e-3 error adds 256 × 1e-3 = 0.26 counts to the running sum a
window, so four windows add 1.02 counts, short of the 2 counts at which
loss of lock is declared. On top of that, the phase detector pairs fb's
first edge after CLOSE with the next reference edge, so the loop pulls fb
in by up to one cycle while it settles. That moves the sum by up to one
count against the drift, so a qualification period that only just reaches
2 counts of drift is not enough either.

**Fix.** LOCK_WINDOWS = 12. Twelve windows hold 12 × 256 × 1e-3 = 3.07
counts of drift, which covers the 2-count threshold plus the cycle of
pull-in. At exactly the right frequency the sum stays within ±1 whatever
the pull-in (the sum counts whole fb edges, and the loop settles onto an
edge), so nothing else changes. The locked flag now rises 12 windows
(25.6 µs at 120 MHz) after CLOSE. That flag is a status for the host and
does not enter the lock-time row, which the model takes from the phase
error.

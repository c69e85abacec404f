# Behavioural PFD: a reset that stalled half-way

**Seen.** First loop_behav run with the algebraic PFD (up = sr·eu·(1 − r),
dn = sf·ed·(1 − r)), tt, ideal filter: the loop settled with fb 309 ps
behind ref, not at zero. A PFD-only deck (ref and fb 100 ps apart, 5 ps
steps) showed why: after both edges, up and dn stayed at 0.74 V and the
armed states at 0.41, with the reset peaking at 0.07.

**Cause.** The reset r was a sharpened copy of the delayed AND (rd). It
began to clear the armed states while rd was still below its threshold;
that lowered the AND, so rd stopped rising: the loop found a middle
equilibrium instead of a reset. The half-armed up and dn then ended on
their inputs' falling edges, which are not aligned, and the unequal tails
carried charge every cycle.

**Fix.** The reset is a regenerative latch rl: set when rd passes 0.5
(0.3 ns after the later edge), held until rd has decayed below 0.2, and the
armed states see only its sharpened copy, so nothing is cleared until the
reset has latched. The arming uses a sharper copy of the input
(w = 0.03 of vdd) that is exactly 0 while the input is high, so no
re-arming creeps in during the high phase. Same PFD deck: up 402.5 ps,
dn 302.6 ps, difference 99.9 ps for a 99.9 ps input; loop_behav at tt:
static offset 1.7 ps, which is the loop's own settling tail at the end of
the run (the model gives 1.6 ps there).

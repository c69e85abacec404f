# outbuf: 14.3 mW at tt against 13 mW (not mended)

**Seen.** `signoff sim signoff/olas.toml outbuf --corner tt`, cells of
commit 6c8dd08: outbuf_mw 14.31 at 4.00 GHz and 13.95 at 3.84 GHz, against
the 13 mW budget at tt (Olas blocks, Budgets). The rise time is 39.8 ps
against 40 ps. The 13.90 mW of the note on the chain at ss, −40 °C was
taken with 1 ps steps and an ideal 50 µA into ibias.

**Cause.** The 200 fF loads alone take about 5.6 mW at 4 GHz. The fixes for
ss at −40 °C added 0.8 mA of pre-amplifier tail and an lvt pfet in S1, and
the tapered S3 and S4 are sized for the 40 ps edge, which has no margin
left. The bench prints the whole buffer's power only, so the share of each
stage in this run is not known.

**Proposed fix.** Measure the supply current of each stage first (a probe
per stage in the deck). The pre-amplifier and S1 run class A and are the
only parts whose current does not buy edge rate, so they are the first to
cut. That conflicts with the gain the buffer lacks at ss_cold (note on the
chain at ss, −40 °C), so both must be shown in the same change.
The specification's power row (32 mW for the loop at tt) is judged by the
loop bench, which was not run here.

# bias: ready rose during a supply ramp

**Seen.** Bench `bias`, case 2 (supply ramped from 0 over 1 µs, en tied to the
supply), at tt: ready rose at 1.54 V, 85 % of the final 1.80 V, and the bench's
ramp_ready_vdd read 0.74–1.00 over the corners run. The V/R currents were then
still 15 % short of their final values.

**Cause.** ready checked the V/R loop against the present supply only: the
comparator compares xr with a tap of the same vdd/2 divider, and the timer
starts once they agree. The V/R currents follow vdd by design (Icp·R must),
so on a ramp the loop is always "settled" at a supply that is still rising.

**Fix.** A supply-ramp detector holds the timer in reset while vdd rises.
vdd reaches a 4 pF MIM through 50 kΩ (200 ns, so supply ripple does not count);
the MIM's current beyond one unit (~0.1 µA, from the V/R mirror) runs in a
diode whose twin pulls `quiet` low against two units. The timer's NAND takes
`quiet` beside ok and en. Two earlier versions of the detector failed in the
bench and were changed:

- units mirrored from the constant-gm core missed the 20 µs ramp at ff 125 °C
  and at the ff_hot_low crossing, where the core runs 1.9× (ready 5.5 µs
  before the ramp ended); the units now come from the V/R mirror (±20 %);
- with a 5:4 unit ratio, `quiet` dipped at en while the units' gate settled
  and ready fell again 40 ns after rising; the ratio is now 2:1 and `quiet`
  carries 0.1 pF.

**Result.** `signoff sim signoff/olas.toml bias --corner C --at temp=T` at the
9 points and `signoff sim benches/crossings.toml bias --corner X` at the four
crossings: on the 1 µs and the 20 µs ramps ready rises only after the ramp has
ended and the currents are within 2 % of final (ramp1_margin_ns and
ramp20_margin_ns ≥ 2.3 µs everywhere, ramp_ready_vdd 1.00); from en, ready
follows the 2 % settling by 29–81 ns and comes 71–203 ns after en. The table
is in Olas blocks (Bias).

**Limit.** The detector sees ramps faster than one unit over 4 pF, about
0.03 V/µs (0 to 1.8 V in ~60 µs). A slower supply raises ready while the
currents still follow it; the chip's reset must cover such a supply. After a
ramp the timer waits 2.3–7.6 µs for the detector to recover, against the
400 ns budget (note on the ready wait after a supply ramp).

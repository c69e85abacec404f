# cp: hold driver too weak for DR-8

**Seen.** pfd_cp bench, tt, first hold driver (symmetric OTA, 50 µA tail, mirror
gain 8, 150 Ω switches): hold_rout_ohm 872 (limit 0.5 kΩ) and hold_settle_ns
291 from vctrl and c1 at 0 V.

**Cause.** The follower's output resistance is about 2/(B·gm) of the input pair
plus the switch, and 0.9 V into C1 + C2 (55 pF) is slew-limited at B × tail.

**Fix.** Tail 100 µA, input pair 40 µm, switches 30/60 µm. Only on while
hold = 1, so it costs no power in the locked loop (about 1 mA while holding).
pfd_cp bench: hold_rout_ohm 301 tt, 358 ss, 159 ff; hold_settle_ns 116, 144, 86.
With the lvt hold switches that followed, the cells of commit 6c8dd08 give
151, 248 and 84 Ω and 98, 146 and 65 ns, and at most 309 Ω at the
crossings (ss_cold) (Olas blocks).

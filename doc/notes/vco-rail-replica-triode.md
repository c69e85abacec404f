# VCO: L1's tap stood at 1.54 V at ff 125 C

**Seen.** Start-up deck of the vco level at ff 125 C (1.89 V, code 8, then
code 4 as the search's trial), by hand from the vco bench's deck: the rail
vct held 1.54 V in operation, where 0.68 vdd is 1.29 V, and the drains
reached 1.894 V. The operating points of the rail (class C, en high) gave:

| point | vsr (20 uA x Rrr) | replica gate vgr | vct |
|---|---|---|---|
| tt 27 C | 1.120 V | 1.217 V | 1.179 V |
| ss 125 C | 1.035 V | 1.117 V | 1.160 V |
| ff 125 C | 1.311 V | 1.385 V | 1.468 V |

**Cause.** The replica Mrr was a native device connected as a diode. With
a threshold near zero its drain sat only its Vgs (0.07-0.1 V) above its
source, which is triode, so it needed more gate voltage for its current
than the saturated follower Mfol at the same density. At ff 125 C the
difference was 0.16 V at the operating point, and more in operation where
the follower carries less than the replica's density. The pump of the
replica's current (Mpu, 0.5 um) also gives 25 % more at ff 125 C, because
its drain stands at 1.37 V there.

**Fix.** The replica's drain stands 0.15 V above its gate (5 uA through
Rs, sunk from the gate node), so the replica is saturated like the
follower, and Rrr is 88 um for 0.63 vdd at tt. The operating points then
gave vct 1.133 V (tt 27 C), 1.135 V (ss 125 C) and 1.335 V (ff 125 C). The
pump's own spread at ff 125 C is left.

**Follow-up.** The pump's own spread then set the rail at ff 125 C (vsr
0.68 vdd against 0.62 vdd at tt). Mpu is now 4.8 um by 2 um, which gives
the same 17.7 uA at tt: the operating points put vct at 1.135 V (tt 27 C),
1.162 V (ss 125 C), 1.188 V (ff 125 C) and 1.135 V (ff -40 C). The same
mirror feeds the detector's offset, the class-B diode, the loop's
amplifier and the current limit, which all track vdd the better for it.

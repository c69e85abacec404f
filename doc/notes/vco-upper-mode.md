# VCO: code 0 oscillated in the gate coil's upper mode

**Seen.** Development deck (ideal 100 uA and vint), tt, code 0, vctrl 0.9 V:
the core ran at 7.9-8.0 GHz with 1.5-1.65 V differential, while codes 1 and
8 ran near the expected 6.4-5.4 GHz band of that first sizing.

**Cause.** L1 and L3 (k13 0.8) form two coupled resonators. With only device
and wire capacitance on gp/gn, L3's own resonance was far above L1's, and
M3/M4 (cross-coupled on L3) give negative resistance in both modes. In the
upper (antiphase) mode M1/M2's gates move with their drains and load the
tank less than M3/M4 feed it once the bank is off, so that mode won.

**Fix.** Fixed MIM on gp and gn (0.2 pF a side) pulls L3's resonance down
near the tank's; M3/M4 kept at 2/3 of M1/M2. Every code then runs in the
in-phase mode, where M1/M2 add gain (code 0 at 6.74 GHz in that sizing,
continuous with codes 1..15).

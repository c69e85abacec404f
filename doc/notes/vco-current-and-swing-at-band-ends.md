# VCO: current at ss and swing at the band's ends

**Seen.** The vco bench, settled runs at the 4.00 GHz code (vmid) and at
both ends of the band (code 0 at vdd - 0.4 V, code 15 at 0.4 V):

| point | core mA at 4.00 GHz | most core mA at a band end | least swing |
|---|---|---|---|
| ss 125 C | 4.69 | 7.87 (code 15) | 0.82 V |
| ss -40 C | 3.58 | 6.22 | 0.69 V (code 15) |
| ff 125 C | 3.32 | 4.42 | 0.65 V (code 0) |

The budgets are about 4.5 mA at ss for 0.7 V and 0.7-1.3 V everywhere in
the window.

**Cause.** Three things. The settled runs were 22 ns from a DC operating
point, where L3's tap stood 0.1-0.2 V high and took 100-200 ns to come
down (vco-bench-gate-regulator-state), so the ss figures were read with
the core biased harder than it is. L1's tap sat 0.25 V high at ff 125 C
(vco-rail-replica-triode), which left little room for swing under the
rating, and the detector's target (0.8 V at tt) left the band's ends at
ss and ff under 0.7 V. Code 15 at 0.4 V is the tank's lossiest state
(every bank switch on, the varactors in accumulation), about 0.12 V/mA at
ss 125 C against 0.19 V/mA at the lock.

**Attempts.**

| # | what | run | result |
|---|---|---|---|
| 1 | wider core (96 um) and tail source | development deck at ss, code 15, 0.4 V | no gain |
| 2 | M3/M4 at 16 um | the same | no gain |
| 3 | settled runs 100 ns from the start-up's settled state; rail replica fixed; current limit on the tail source at 10 mA; detector target 0.95 V at tt (Rdl 8.8 um) | `signoff sim signoff/olas.toml vco --corner ss --at temp=125` | 4.44 mA at the lock, 0.701 V at code 15, 0.4 V |

With attempt 3 the ss 125 C lock holds 0.85 V on 4.44 mA and the band's
ends keep 0.70 V. The price is power at tt: 4.74 mA in the core and
5.17 mA for the whole VCO at 27 C (9.3 mW, against 7.5 + 0.5 mW in the
power budget), because the detector's target is the same
single-ended peak everywhere and tt and ff settle higher (0.97 V) than ss.
The 9-point figures are in the VCO document.

**Band's end at ss 125 C (open).** The vco bench at ss 125 C reads 0.687 V
at code 15, vctrl 0.4 V, against 0.7 V. A development deck cut from the
bench (its start-up, then the edge15 run, ss 125 C) gives the same 0.687 V and
shows why: the tail source's gate sits 48 mV under the current limit's
level (vt 0.791 V against vmx 0.839 V), so the clamp already takes part of
the amplifier's current, and the source's drain is at 0.21 V, in triode,
with the detector still 84 mV under its target (pk 0.645 V, rp 0.729 V).
The tail stands a core Vgs under L3's tap, and the tap is 1.3 times the
class-C level, so that level sets the source's headroom.

| # | what | run | result |
|---|---|---|---|
| 4 | class-C level 0.80 to 0.85 V (RVC_BOT l = 17.99 um) | dev deck, ss 125 C, edge15 | 0.723 V, core 6.17 mA, the source's drain at 0.25 V |
| 4 | the same | `signoff sim signoff/olas.toml vco --corner ss --at temp=125` (508 CPU-s) | band's ends 0.723 V at least, lock 0.849 V on 4.62 mA (VCO 4.97 mA), reach up 103.1 MHz, Kvco 333 / 308 MHz/V, bank_cover 455.2 MHz, bank_overlap 217.5 %, start-up 208 ns, largest core pair 1.63 V |
| 4 | the same | `signoff sim signoff/olas.toml pn --corner ss` (526 CPU-s) | -111.58 dBc/Hz against -113.64 in run 2 of the note on the pn bench's CPU (landed cells); the FM part -114.0 against -118.8, with the tail's term -116.2 dBc/Hz (fm_k_tail 1.51 MHz/mA) |
| 5 | class-C level 0.85 V and ivco 4.5 units instead of 5 (Xmpivco w = 36 um), for the power | dev deck, tt 27 C, code 6 at vmid | VCO 5.13 mA (9.2 mW), core 4.72 mA, swing 0.916 V |
| 5 | the same | dev deck, ss 125 C, edge15 | 0.695 V, core 5.96 mA |
| 6 | ivco 4.5 units, class-C level 0.80 V (landed) | dev deck, tt 27 C, code 6 at vmid | VCO 5.12 mA (9.2 mW), core 4.72 mA, swing 0.919 V |
| 7 | class-C level 0.70 V, ivco 5 units | dev deck, tt 27 C, code 6 at vmid | VCO 5.35 mA (9.6 mW), core 4.92 mA, swing 0.964 V |

The tt 27 C figures compare with 5.39 mA (9.7 mW) from the vco bench at
tt 27 C on the landed cells. The power needs the core near 4.0 mA at tt,
about 0.24 V/mA at the present swing against 0.19-0.20 V/mA in these runs.
The bias's two levers do not reach it. ivco moves the detector's target
with the current, so 10 % less ivco saves 5 % of the VCO's current at tt
and costs 3.9 % of the swing at the band's end at ss 125 C (attempt 5
against 4). The class-C level changes the current by less than 1 %. The
power stays open with its best figure, 9.2 mW (attempt 6), which the band's
end at ss 125 C cannot afford on the landed class-C level.

Attempt 4 meets the band's end, but it takes 2.1 dB off the phase noise
at ss: with the source out of triode its own noise reaches the core as
current, and the current moves the frequency. It is not landed. The row's
limit (-106 dBc/Hz) would still hold by 5.6 dB, but the VCO's design
target of -114 dBc/Hz moves further away, and the other seven points and
the loop were not run with it. Best figure on the landed design: 0.687 V.


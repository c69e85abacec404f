# VCO phase noise

The VCO's phase noise is an estimate. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the pn bench builds
the figure from three simulated parts: the impulse sensitivity function
(ISF) from charge kicks in a transient, each device's noise from `.noise`
at frozen bias points over the cycle, and the FM terms of the
low-frequency nodes that move the frequency. Every figure here is such an
estimate on the schematic. The code is `benches/pnoise.py`; the bench
(`benches/pn.py`) adds the lock point and prints the figures, and the
model bench calls the same `estimate` at its own points.

## Test bench

The VCO level runs with the real bias block (class C), its code and vctrl
at the lock point, and the tank loaded by the divider's CML /2 (with its
converter after it) and by the output buffer with 200 fF on each ADC pin.
vctrl is held by a source, as the loop holds it. Its own noise belongs to
the loop model, and a filter on it would take some 30 ns to absorb the
varactors' rectified charge at every start.

The pn bench finds its point as the logic would: the band search of the
model (`band_search` on counts of 64 and 128 reference cycles at 125 MHz)
runs on the frequency of each code it asks for at vmid, and a secant on
vctrl then puts the chosen code within 3 MHz of 4.00 GHz.

Every run after the first starts from the steady state: a settle run
(100 ns at 50 steps a cycle) gives the mean of every MOSFET node over its
last periods, and the later runs take them by `.ic`. Only the nodes joined
by a coil alone to a source or to a held node (the tank, the gate coil and
the tail) are left free. A differential start kick of 0.5 pC then sets the
tank near its amplitude.

## Impulse sensitivity

Small triangular charge kicks (1 % of q_max, two time steps wide) are
injected differentially into the tank (outp to outn) and into the gate coil
(gp to gn) at successive phases, 2.0 ns apart, in one transient at 100
steps a cycle. The phase has settled 1.0 ns after a kick, so the zero
crossings are fitted with a line between 1.2 ns after a kick and the next
one, against a line through all crossings of the run. A kick's phase step
is the jump between the lines on either side of it. The phase of the
unkicked oscillator still bends for about 15 ns after the .ic start, and
the first kick therefore comes at 12 ns. Then
Γ = Δφ·q_max/Δq, with q_max = A/(ω0²·L1), the charge swing on the
capacitance that resonates L1 (1.5 nH) at the carrier. q_max cancels in L;
it only scales the printed ISF. Each port is kicked at 12 phases over half
a period, the other half following from Γ(x + π) = −Γ(x).

## Device noise

At 24 points over one period (from a window of every MOSFET node just before
the first kick) the circuit is frozen. Every MOSFET node is held at its
instantaneous value through a 1 kH inductor (its bias only, open at every
offset that matters), and the four coil ports are held by DC sources. The
output of `.noise` is Γ_tank·i_tank + Γ_gate·i_gate, where i is each port's
differential current (half the difference of its two sources' currents)
and Γ the port's ISF at that phase. It gives each device's Γ-weighted noise
current with the correlation between the ports kept. At the carrier this is
the cyclostationary white part,

L(Δf) = ⟨Γ²(t)·S_i(t)⟩ / (2·q_max²·(2πΔf)²),

summed over each source's devices. At 1 MHz the flicker components, signed
by the ISF of the port the device's channel feeds, give the part that the
effective ISF's DC value turns into 1/f³ noise.

## FM terms

These nodes move the frequency at low offsets, which the kicks at the tank
miss. Each has a DC step in its own short run from the steady state (that
run's `.ic` carries the step's DC shift), and a run without steps as
reference. Each run measures 13 cycles after 4 ns and forms the frequency
inside ngspice as its deviation from 4 GHz, which it prints to about
10 Hz.

| entry | nodes | kind | sensitivity |
|---|---|---|---|
| var1..var4 | varactor gates gvp, gvn of each group | bias of a tank capacitance | solved together, others held |
| bank0..bank3 | switch nodes sbp, sbn of each bit | bias of a tank capacitance | solved together, others held |
| vint | L3's tap (vintd), stepped through the driver's input | moves the amplitude | its own run, all nodes following |
| tail | the core current at vtail, from the mirror and bias devices | moves the amplitude | its own run, Hz/A |

The noise of each node comes from `.noise` at the DC operating point. For
the bias nodes of the tank capacitances, one `.noise` of Σ K·v over all of
them carries each device's noise through all nodes at once, so the ladder's
correlated taps count once. Each entry alone gives
L = (K·v_n)²/(2·Δf²). The core devices are left out here, because their
baseband noise is in the cyclostationary part.

The 1/f³ corner is the offset at which the flicker part (from the ISF and
from the FM terms) equals the white part, both taken at 1 MHz.
`spectrum(est, offsets)` draws L(f) as 1/f² from the 1 MHz figure with that
corner.

## Results at ss

`signoff sim signoff/olas.toml pn --corner ss` (ss, 1.71 V, 125 °C, R and C
high, coil Q 10), schematic, commit beccd62, 700 CPU-seconds on a machine
that other benches loaded (about 475 s at the speed of an earlier run, see
the note on the pn bench's CPU). The band search tried codes 8, 4, 2 and 3
at vmid and chose code 3 (4034.1 MHz at vmid). The secant put its lock
point at vctrl 0.745 V, within 3 MHz of 4.00 GHz in its short runs. The
estimate's own window reads 4011.5 MHz there, at 0.86 V differential peak.

| source | L(1 MHz), dBc/Hz | part |
|---|---|---|
| core_m12 | −118.9 | ISF |
| coil | −120.9 | ISF |
| core_m34 | −121.7 | ISF |
| fm_var2 | −122.9 | FM |
| fm_var3 | −125.2 | FM |
| fm_var1 | −125.5 | FM |
| varactor (devices and gate resistors at the carrier) | −128.6 | ISF |
| fm_var4 | −128.6 | FM |
| fm_tail (core current) | −130.2 | FM |
| bank | −132.0 | ISF |
| fm_gtap, fm_bank3 | −133.6, −135.2 | FM |
| amplitude_loop | −137.5 | ISF |
| rail, loads, fm_bank2, fm_rail | −140.3, −140.4, −140.4, −141.4 | |
| gate_bias, bias | −146.3, −161.1 | ISF |
| all ISF sources | −115.2 | |
| all FM terms, correlations kept | −118.8 | |
| **total** | **−113.6** | limit −106, design target −114 |

| figure | value |
|---|---|
| ISF rms (tank) | 0.744 |
| q_max | 0.900 pC |
| 1/f³ corner | 16.2 kHz |
| sensitivities (MHz/V) | var1 −37.1, var2 −60.4, var3 −53.6, var4 −36.8 a node; bank2 3.2, bank3 6.2; gtap −4.3; rail 6.8 |
| tail sensitivity | 0.35 MHz/mA |
| FM entries with a sensitivity of exactly 0 | none |

![VCO phase noise by source at ss](pn_ss.png)

`doc/plot_pn.py` draws the plot from the bench's `pn_sources.txt` in its run
folder, here the run above.

The row holds by 7.6 dB and the design target is missed by 0.4 dB. What
is left is mostly the tank's own (M1/M2, the coils and M3/M4) and the
varactor groups' FM terms, as the note on the VCO's phase noise records.

The sign-off run at 363348a gave −113.1 dBc/Hz with a whole-period tank
ISF, a reference run and FM frequencies printed to 80 kHz. Its ISF
sources add up to the same −115.2 dBc/Hz. Its FM terms (−117.4 dBc/Hz)
were quantised, and the amplitude loop, the rail and the bias read 6 to
24 dB higher through the DC value of that ISF. The note on the pn bench's
CPU has the comparison.

The model effort, which the model bench runs at its own lock point, gave
−108.6 dBc/Hz at ss 125 °C (model bench, commit 9c62fab, code 3, vctrl
0.764 V), with FM frequencies printed to about 32 kHz. At the pn bench's
own point the model effort gives −108.9 dBc/Hz, 4.8 dB above the full
effort, and nearly all of the difference is in the FM terms of the entries
that move the amplitude (gtap, tail, rail), which the model effort
measures 2 ns after its start over 1.5 ns. The note on the pn bench's CPU
has the figures.

## Checks

These were made on the first landing's run (code 4, vctrl 0.883 V,
0.532 V differential peak, −107.1 dBc/Hz in all) and have not been redone
for the run above.

- The coil's resistors alone gave −119.8 dBc/Hz. Leeson's minimum for L1
  alone (Rp = Q·ω0·L1 = 377 Ω, C = 1/(ω0²L1), A = 0.532 V, 125 °C) is
  −119.3 dBc/Hz, which checks the ISF's normalisation and the frozen noise
  chain together.
- The nested-gm paper's VCO ("A 28-GHz–195-dB FoM_A 3.72-GHz/V Class-B/C
  Nested-gm VCO With Coupled Tail Filtering in a 65-nm CMOS", Section III
  and Table 1) measures −105.3 dBc/Hz at 1 MHz from 29.12 GHz with 16.8 mW
  and a primary coil Q of 25. Scaled to 4.0 GHz (−17.2 dB), to the core's
  4.5 mW (+5.7 dB) and to a coil Q of 10 (+8 dB), that is −108.9 dBc/Hz.
  The paper's VCO has no bank and no bias ladder.

The half-period kicks rest on the circuit's symmetry. The sign-off run at
363348a kicked the tank at 24 phases over the whole period. That ISF had
a DC value of −0.9 % of its rms, and either half of it, completed by
symmetry, gave an rms within 1 % of the whole (0.730 and 0.742 against
0.735).

## Limits of the estimate

- Each device's noise through the frozen circuit is taken at the carrier
  for every harmonic band of the ISF (the white approximation). Tail noise
  near 2f0 therefore sees the tail network's impedance at f0. The pn
  figure by source still shows the tail, but a tail filter tuned to 2f0 is
  judged better by its own impedance bench.
- The flicker part signs each device's 1 MHz noise by the ISF of the port
  its channel feeds. Where the transfer itself changes sign over the cycle
  (the tail source), the DC value comes out near zero, as symmetry demands.
- Both ISFs are antisymmetric by construction. A source that feeds both
  sides alike adds no flicker through them, and an asymmetry of the
  circuit or its loads does not show in them.
- Common-mode kicks are not made: the tank's common-mode ISF is taken as
  zero.
- The FM terms of the amplitude entries (vint, tail) are added without
  their correlation to the bias-node sum. The bias block feeds both.

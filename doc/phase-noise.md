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
(gp to gn) at successive phases, 2.5 ns apart, in one transient at 200 steps
a cycle. A second run with the same sources at zero amplitude shares the
time grid. The amplitude recovers with a time constant near 1.2 ns, so the
zero crossings of the kicked run against the reference are fitted with a
line between 1.5 ns after a kick and the next one, and a kick's phase step
is the jump between the lines on either side of it. Then
Γ = Δφ·q_max/Δq, with q_max = A/(ω0²·L1), the charge swing on the
capacitance that resonates L1 (1.5 nH) at the carrier. q_max cancels in L;
it only scales the printed ISF. The tank is kicked at 24 phases over the
whole period, and its DC value shows the circuit's symmetry. The gate coil
is kicked at 12 phases over half a period, the other half following from
Γ(x + π) = −Γ(x).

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
reference.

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
high, coil Q 10), schematic, 321 CPU-seconds. The band search chose code 4
(3990.8 MHz at vmid), and vctrl 0.883 V gives 4000.1 MHz at 0.532 V
differential peak.

| source | L(1 MHz), dBc/Hz | part |
|---|---|---|
| fm_var3 | −111.6 | FM |
| fm_var4 | −116.4 | FM |
| core_m12 | −117.2 | ISF |
| fm_tail | −118.7 | FM |
| fm_var2 | −119.2 | FM |
| coil | −119.8 | ISF |
| core_m34 | −120.6 | ISF |
| tail (current source at the carrier) | −124.9 | ISF |
| bank | −128.3 | ISF |
| varactor (devices and gate resistors at the carrier) | −128.9 | ISF |
| fm_bank0, fm_bank1, fm_var1 | −129.6, −130.0, −129.7 | FM |
| fm_vint | −134.8 | FM |
| loads (divider and buffer inputs) | −137.4 | ISF |
| all ISF sources | −113.5 | |
| all FM terms, correlations kept | −108.3 | |
| **total** | **−107.1** | limit −106, design target −114 |

| figure | value |
|---|---|
| ISF rms, DC (tank) | 0.692, 0.0026 |
| q_max | 0.561 pC |
| 1/f³ corner | 3.4 kHz |
| sensitivities (MHz/V) | var1 −10.0, var2 −34.5, var3 −80.0, var4 −47.9 a node; vint 4.4 |
| tail sensitivity | −3.0 MHz/mA |

![VCO phase noise by source at ss](pn_ss.png)

`doc/plot_pn.py` draws the plot from the bench's `pn_sources.txt` in its run
folder.

The model's effort ("model": 64 steps a cycle, 6 kicks a port over half a
period at 2 % of q_max with no reference run, 12 bias points, shorter
settle and FM runs) gave −107.3 dBc/Hz at the same point in 43
CPU-seconds, with an ISF rms of 0.696. That was a hand call of
`estimate(..., effort="model")` on the same header and netlist. Its ISF
sources lie within 0.4 dB of the full estimate and its three largest FM
entries within 1.5 dB. The FM entries below −128 dBc/Hz scatter by several
dB between the two, because their sensitivities are small differences in
the joint solve, and they move neither total.

## Checks

- The coil's resistors alone give −119.8 dBc/Hz. Leeson's minimum for L1
  alone (Rp = Q·ω0·L1 = 377 Ω, C = 1/(ω0²L1), A = 0.532 V, 125 °C) is
  −119.3 dBc/Hz, which checks the ISF's normalisation and the frozen noise
  chain together. All ISF sources together are 5.8 dB above that (an
  effective noise factor, mostly M1/M2 and M3/M4).
- The nested-gm paper's VCO ("A 28-GHz–195-dB FoM_A 3.72-GHz/V Class-B/C
  Nested-gm VCO With Coupled Tail Filtering in a 65-nm CMOS", Section III
  and Table 1) measures −105.3 dBc/Hz at 1 MHz from 29.12 GHz with 16.8 mW
  and a primary coil Q of 25. Scaled to 4.0 GHz (−17.2 dB), to the core's
  4.5 mW (+5.7 dB) and to a coil Q of 10 (+8 dB), that is −108.9 dBc/Hz.
  Our ISF part (−113.5) is better than that. The paper's VCO has no bank and
  no bias ladder, and our FM terms cost 6.4 dB.
- FoM at ss with the total: −172.7 dB (the paper's −182.4 dB at Q 25).

## What the VCO must change

The row's limit (−106) holds by 1.1 dB, and the design target (−114) is
missed by 6.9 dB. To reach the target, every part must move:

- **Varactor bias network (FM, −108.7 dBc/Hz for var and bank together).**
  The ladder's resistors give 67 % of it (−110.4 dBc/Hz), unfiltered at
  1 MHz by its 0.5 pF caps. The varactor gate resistors give 26 %
  (−117.5 dBc/Hz for each side), because 20 kΩ on about 0.8 pF at the gate
  passes 1 MHz. At least 30 pF on each tap (a corner near 200 kHz) brings the
  ladder's part down by about 14 dB. The gate resistors' own noise must
  fall some 7 dB (a lower resistance, or a capacitor across it), weighed
  against the tank's Q and the tuning range. This is the first item.
- **Core current (FM, −118.7 dBc/Hz).** The mirror's gate filter (5 kΩ on
  the legs' 3 pF, 10 MHz) passes the bias's and its own resistor's noise
  at 1 MHz. A corner near 100 kHz removes most of it, at the cost of the
  start-up time that its note records.
- **White part (−113.5 dBc/Hz).** The amplitude at ss (0.53 V) is under the
  0.7 V minimum. Each dB of amplitude is a dB here, so 0.7 V gives −115.9
  and 1.0 V −119 with the same devices. The amplitude loop asked for by
  R-1 does this.

## Limits of the estimate

- Each device's noise through the frozen circuit is taken at the carrier
  for every harmonic band of the ISF (the white approximation). Tail noise
  near 2f0 therefore sees the tail network's impedance at f0. The pn
  figure by source still shows the tail, but a tail filter tuned to 2f0 is
  judged better by its own impedance bench.
- The flicker part signs each device's 1 MHz noise by the ISF of the port
  its channel feeds. Where the transfer itself changes sign over the cycle
  (the tail source), the DC value comes out near zero, as symmetry demands.
- Common-mode kicks are not made: the tank's common-mode ISF is taken as
  zero.
- The FM terms of the amplitude entries (vint, tail) are added without
  their correlation to the bias-node sum. The bias block feeds both.

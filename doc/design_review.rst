Design review
=============

The architecture was reviewed by reading before any design work (DR-1 to
DR-10), and a second review of it found a fault in the reference mux
(DR2-1). The first landing
of the whole loop at transistor level, and the architecture as revised after
it, were reviewed in the same way (R-1 to R-20), and so were the landings on
the logic, the model and every corner and the plan revised after them
(R-21 to R-44). Every finding came with a
failing case worked through by hand, and no limit was eased. R-45 came from
a simulation of the whole loop started from reset as the logic starts it.

Each row gives the failing case, its severity, the fix as it stands in these
files, the test or run that covers it and its last recorded result. We rate
severity by the consequence of the failing case.

========  ==============================================================
severity  consequence
========  ==============================================================
high      a row of the specification fails, the chip stops working, or
          the sign-off cannot finish or would pass a fault
medium    a block budget or a design margin is lost, or a figure reads
          wrong without hiding a failed row
low       a check fails a correct design
========  ==============================================================

A bench run is ``signoff sim signoff/olas.toml BENCH --corner C --at
temp=T``. A result names its bench, its point and the commit at which the
figure was recorded. The 9 points are tt, ss and ff at −40, 27 and 125 °C,
and the crossings are the four runs of ``benches/crossings.toml``. Note names
are files in ``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
     - Last result
   * - DR-1
     - Pump current from a constant-gm mirror makes Icp·R follow 1/(µR).
       Bandwidth reaches 5.1 MHz at ss (limit 4.5 MHz) and peaking 2.0–2.4 dB
       at ff (limit 2 dB).
     - high
     - The pump's 20 µA units are mirrored from the bias's V/R reference,
       whose 45 kΩ res_high_po_1p41 is the filter resistor's kind and width,
       so Icp·R follows vdd only. Filter: Icp 140 µA (code 6), R 9.6 kΩ
       (40.5 µm), C1 54.5 pF (30 MIM plates), C2 a 0.5 pF plate plus the
       VCO's load. The model bench runs every corner at three temperatures.
     - Bias bench ``icp_r_v``, pfd_cp bench ``icp_r_v``. Model bench Icp·R
       and the rows bandwidth and peaking at the 9 points.
     - Model bench, 9 points (12e58ba): Icp·R 1.266–1.418 V (−5.8 % to
       +5.5 % of tt), bandwidth 2.15–3.36 MHz, peaking 1.58 dB at most
       (ff −40 °C). Bias bench over tt, ss, ff and the cross temperatures
       (3b00273): iref times 9.6 kΩ of the filter's kind 0.1919 V at tt,
       −5.5 % to +5.4 %.
   * - DR-2
     - With L4 from the tail to vss the core current is set by vint alone.
       Class B draws about 10 mA a device, class C does not start at ff
       −40 °C, and the off device sees about 2.4 V.
     - high
     - The tail is a tank (L4 0.6 nH with CH across it) over Ct and the
       current source Mt. In class B Mt mirrors a 30 µA diode (2.4 mA). In
       class C the amplitude loop drives Mt's gate, under a 10 mA limit.
       L3's tap is regulated at 1.3 times the bias's vint (1.43 V class B,
       1.04 V class C), and L1's tap comes from a native follower rail. The
       logic raises vint_c VCO_WAIT/2 reference cycles after en_vco.
     - vco bench ``core_ma``, ``startup_ns``, ``stress_core_v``,
       ``stress_var_v``, ``stress_sw_v`` and ``stress_start_*`` at the 9
       points and the crossings.
     - vco bench, 9 points (f0552ec): core 3.47–4.69 mA at the 4.00 GHz
       lock, start-up 157–254 ns. After the rail fix, vco bench at ff
       125 °C (8ce406d): 1.76 V largest pair in operation and through
       start-up, bank switch 1.80 V. vco bench, 9 points (65158f4, the cells
       of 6c8dd08): core 4.60–5.19 mA at the 4.00 GHz lock, start-up 136–218
       ns, largest pair 1.75 V in operation (ff 125 °C) and 1.80 V through
       start-up (ff −40 °C); 1.59–1.64 V at the three crossings run.
   * - DR-3
     - A core current that follows ivco's corner spread gives 1.77 times the
       ss swing hot with low R at 1.89 V (drains near 2.9 V) and 0.6 times
       it cold with high R, under the start-up margin.
     - high
     - The swing no longer follows ivco. The amplitude loop compares
       followers on the tank with a replica 0.3 V above L1's tap and sets
       Mt, for about 0.95 V differential peak.
     - vco bench ``amp_vpk_diff``, ``amp_min_vpk_diff``,
       ``amp_max_vpk_diff`` at the 9 points and the crossings.
     - As R-1.
   * - DR-4
     - Four MSB-first decisions land on either code that brackets the
       target, up to one step and one count off (91 MHz at W = 128), beyond
       the fine range. search_fail cannot be decided because the end codes
       are never measured.
     - high
     - olas_search adds a fifth W_FINE window on the other code of the pair
       and keeps the count nearer W_FINE (the lower code on a tie). Code 15
       kept sets search_fail above W_FINE, code 0 below it. The model's
       band_search is the same rule. The reach from vmid must cover the
       landing plus drift (101 MHz each way).
     - Logic bench cases boundary_01_kept to boundary_15_rejected,
       end_code_0, end_code_15, no_code_above, no_code_below. Model bench
       landing against its bound. vco bench ``reach_up_mhz``,
       ``reach_down_mhz``.
     - Logic bench (348f052): 56 cases, failures = 0. Model bench, 9 points
       (12e58ba): every landing inside its bound, closest +60.0 against
       63.3 MHz (ff −40 °C, 4.00 GHz). vco bench reach, 9 points (f0552ec):
       62 MHz up at ss 125 °C and 91 MHz down at ff −40 °C, then 102.5 MHz
       up at ss 125 °C with the larger top varactor group (8ce406d). vco
       bench, 9 points (65158f4): 103.6 MHz up (ss 125 °C) and 104.4 MHz down
       (ff −40 °C) at least. Crossing ss_rc_low: 98.8 MHz up, a miss (pending
       vco_reach_ss_rc_low).
   * - DR-5
     - Calibrated at −40 °C and warmed to 125 °C, the varactors move about
       70 MHz and the tank drifts. With a 61–91 MHz landing vctrl reaches
       the rail and the loop relocks, which breaks the ADC clock.
     - high
     - The varactor ladder hangs from vpt, a pfet diode one threshold under
       vdd, with ndiff segments, so the taps rise 0.4–1.4 mV/K and follow
       the varactors' C-V. The ladder is always on, with 30 pF on each tap.
     - vco bench ``drift_mhz``: the 4.00 GHz code at vmid, at −40, 27 and
       125 °C inside each point's run (budget 40 MHz).
     - vco bench (a38f068): 26.8 MHz at tt 27 °C, 30.0 MHz at ss 125 °C,
       24.1 MHz at ff −40 °C. The 9 points (65158f4): 18.9–25.7 MHz. Crossings
       ss_cold, ff_hot_low, ss_rc_low: 25.3, 31.6, 28.0 MHz.
   * - DR-6
     - With ±1 count in 256 a 0.4 % (15 MHz) error asserts locked, and a
       slip under one count a window never adds up, so a loop parked at a
       rail reads locked.
     - high
     - olas_lock_detect keeps the running sum of (count − W_LOCK) since
       CLOSE. A window with \|sum\| ≤ 1 is good, and 12 good windows in a
       row assert locked. \|sum\| ≥ 2 flags loss of lock. WAIT_LOCK goes
       back to SEARCH after 32 windows. Twelve windows replace four, which
       let a 1e-3 error lock (note logic-lock-windows).
     - Logic bench cases fb_off_p1e3, fb_off_m1e3, fb_off_p5e3,
       fb_off_m5e3, jitter_200ps, slip_auto_relock, slip_no_relock,
       no_code_above.
     - Logic bench (348f052): 56 cases, failures = 0.
   * - DR-7
     - ref_sel resets to ref_a on a board with only ref_b. clk_half never
       runs and the write that would select ref_b never lands. A selected
       reference that stops leaves locked at 1 and the mux unable to switch.
     - high
     - ref_sel and restart are registers in the SPI clock's domain, reset by
       rst_n. A mux enable clears asynchronously on rst_n, on deselection
       and on a pending switch, so a switch needs only the new clock. A
       watchdog clocked by fb sets ref_lost (sticky) after 16 fb cycles
       without clk_half, which asserts hold and clears locked and en_cp.
     - Logic bench cases ref_a_missing_from_reset, ref_stops_locked,
       ref_stops_in_search.
     - Logic bench (348f052): 56 cases, failures = 0.
   * - DR-8
     - The VCO is enabled at 0.5 µs while the bias may need 1 µs, and vmid
       and C1 behind R settle with τ ≈ 0.5–1.2 µs. The first count window
       reads 100–300 MHz off and the MSB decision flips.
     - high
     - The bias raises ready once its V/R currents are within 2 % and the
       supply has stopped rising, and the sequencer waits for it. A supply
       slower than about 0.03 V/µs is left to the chip's reset. hold is
       asserted from reset until CLOSE, and the pump's hold driver (a vmid
       follower, on only while hold) drives vctrl and c1. The varactor
       ladder is always on.
     - Bias bench ``ready_ns``, ``ramp1_margin_ns``, ``ramp20_margin_ns``.
       pfd_cp bench ``hold_rout_ohm``, ``hold_settle_ns``. Model bench
       start-up deck (``first_window_count_err``) at the 9 points. vco bench
       ``first_window_err_mhz``.
     - Bias bench, 9 points and crossings (e55c6b3): ready 71–203 ns after
       en, and after a 1 µs or 20 µs ramp only once the currents are within
       2 %. pfd_cp (3b00273): 301 Ω and 116 ns at tt, 358 Ω and 144 ns at
       ss, 159 Ω and 86 ns at ff. Model bench (12e58ba): first window
       −0.14 to −0.33 count (budget 0.5). pfd_cp hold at tt, ss, ff and the
       crossings (6c8dd08): at most 309 Ω. Model bench, 9 points (9c62fab to
       47d8a4a): first window +0.020 to +0.077 count. Ready after a supply
       ramp comes 2.3–7.6 µs after the ramp ends against 400 ns (pending
       dr8_ready_on_supply_ramp); three attempts in development decks, the
       best 591 / 398 ns at tt with a sense loop that rings at ss 125 °C,
       not landed (note on the ready wait after a supply ramp).
   * - DR-9
     - The ADC load alone takes 5.6 mW, so the buffer needs 12–14 mW, and a
       core of at least 4.3 mA brings the sum to 28–33 mW against 32 mW.
     - medium
     - Budgets of 13 mW for the buffer and 7.5 + 0.5 mW for the VCO. The
       logic runs from its own supply. Run B of the loop bench prints the
       power of every block with 200 fF a side on the buffer.
     - Row power (loop bench ``power_mw`` and ``p_<block>_mw``, run B at
       tt). outbuf bench ``outbuf_mw``.
     - Loop bench of the first landing, sign-off run of 2026-12-21 at tt:
       25.26 mW in all, buffer 13.90 mW, VCO 6.93 mW. Since then the VCO
       takes 9.3 mW at tt 27 °C (vco bench, 8ce406d). Run B at tt, sign-off
       run at 363348a: 28.53 mW in all, buffer 14.32, VCO 9.47, divider 3.35
       mW.
   * - DR-10
     - Kit flip-flops make the reset pulse at least 0.26 ns at tt and 0.5 ns
       at ss. With 3 % mismatch the settled ref–fb offset is 9–15 ps, so a
       5 ps figure taken edge to edge fails a locked loop.
     - medium
     - ``lock_err_ps`` is the distance from the settled offset, and the
       static offset is printed on its own (design 10 ps). Skewed splitter
       stages, an up-reset trim, a cascode for each segment and a
       full-scale up reference set the pump's balance. The balance is a
       timing trim that must be redone on the extracted PFD and pump.
     - pfd_cp bench ``pfd_ton_ns``, ``mismatch_pct`` and ``offset_*_ps``
       at 0.4 V, vmid and vdd − 0.4 V. Loop bench ``static_offset_ps`` and
       ``lock_err_ps``.
     - pfd_cp (e55c6b3): t_on 0.37–0.42 ns at tt, 0.52–0.60 ns at
       ss 125 °C, 0.28–0.34 ns at ff. Mismatch 0.37 % at tt. Offset over
       vctrl 0.1, 6.2 and −2.8 ps at tt, −9.8, 5.0 and −10.0 ps at
       ss 125 °C. Loop bench run 0 (b356216): +32.1 ps at tt and +50.2 ps
       at ss (see R-10). Loop bench run 0, sign-off rehearsal, .ci/run on a clean clone of 30e4771:
       +0.74 ps at tt, +0.81 ps at ss, −1.32 ps at ff. lock_err_ps: see R-11
       and R-14.
   * - DR2-1
     - The old mux enable clears at a time unrelated to its reference. A
       clear while that reference is high cuts its pulse short, and the
       runt on ref clocks the ref/2 divider and clk_half.
     - high
     - The write that changes ref_sel or sets restart raises switch_hold on
       its 16th rising sclk edge, which holds the ref/2 divider and every
       clk_half flip-flop in reset. The old enable clears on the next
       falling edge, and u_sync_half_reset releases the reset on the second
       rising edge of the new reference. spi_sclk must not exceed 25 MHz.
     - Logic bench cases switch_000ps to switch_500ps (old enable cleared
       0–0.5 ns after a ref_a edge, with a 0.1 ns delay on the mux's
       output gate in the bench).
     - Logic bench (348f052): runts of 0.1–0.5 ns on ref only inside the
       clk_half reset, clk_half pulses of 8 ns or more, failures = 0.
   * - R-1
     - With the V/R core current and the coil's Q spread the swing is
       0.57 V at ss 125 °C, and Vds reaches 2.01 V and Vgd 2.06 V at ff
       −40 °C (core 2.85–5.43 mA).
     - high
     - The amplitude loop of DR-3 sets the core current in class C, with a
       10 mA limit. A first loop rang to 1.49 V in class B and was not kept
       (note vco-amplitude-spread).
     - vco bench amplitude and stress at the 9 points and the crossings.
     - vco bench, 9 points (f0552ec): 0.76–0.97 V at the 4.00 GHz lock,
       0.65 V at a band's end (ff 125 °C), 1.90 V largest pair (ff
       125 °C). Crossings (f0552ec): 0.60 V at a band's end
       (ff_hot_low). With the detector at 0.95 V and the rail fixed
       (8ce406d): 0.85 V at 4.44 mA and 0.70 V at the band's ends at
       ss 125 °C, 1.76 V largest pair at ff 125 °C. vco bench, 9 points
       (65158f4): swing at lock 0.85–1.05 V; least at the band's ends 0.687 V
       (ss 125 °C, code 15 at 0.4 V), a miss (pending
       vco_band_end_swing_ss_hot).
   * - R-2
     - All four gates sit on L3 at vint and the sources share one current-fed
       tail, so the tail follows vint and the swing per mA stayed 0.210 to
       0.206 V/mA. The class-C step buys drain headroom only.
     - medium
     - Not fixed. A core held by its gate bias over a grounded or resistor
       tail had no stable class C (note vco-gate-bias-hard-onset). The core
       stays current-fed under the 2f0 tail tank, which blocks the second
       harmonic that narrow pulses need (note vco-class-bc-difference).
     - vco bench ``conduction_b_pct``, ``conduction_c_pct``,
       ``amp_per_ma_b``, ``amp_per_ma_c``.
     - vco bench, 9 points (f0552ec): conduction 55–65 % in class B and
       55–59 % in class C, 0.197–0.228 and 0.207–0.234 V/mA.
   * - R-3
     - L4 in series with CH resonates at 2f0 from the tail to ground, so the
       source's noise current reaches the tail (noise factor about 6.3,
       about −111 dBc/Hz at ss 125 °C). The couplings move the notch to
       about 7.2 GHz.
     - medium
     - CH across L4 (k14 = k34 = 0.25) makes the tail a parallel tank near
       2f0, and Ct grounds Mt's drain. L3's tap reaches its decoupling
       through 100 Ω and L1's halves couple at 0.6, so neither coil's
       common mode shorts the tail near 2f0.
     - vco bench ``z_tail_f0_ohm``, ``z_tail_2f0_ohm``. pn bench by source.
     - vco bench, 9 points (f0552ec): 14–16 Ω at f0, 118–164 Ω at 2f0.
       pn bench at ss (8ce406d): the largest sources are M1/M2
       (−119.1 dBc/Hz) and the coil (−121.0 dBc/Hz).
   * - R-4
     - Ladder taps of 16–34 kΩ on 0.55 pF and 26 kΩ gate resistors pass
       their noise at 1 MHz and give −106.6 to −109.6 dBc/Hz through Kvco
       alone.
     - high
     - 30 pF on each tap (MOS capacitors) and 4 kΩ gate resistors. The pn
       estimate adds (∂f/∂v)²·S_v for the varactor gates, the bank nodes,
       L3's tap and the core current.
     - Row vco_phase_noise (pn bench at ss), sources by name.
     - pn bench at ss (8ce406d): −113.3 dBc/Hz at 1 MHz, FM part
       −118.1 dBc/Hz. The limit of −106 holds by 7.3 dB, and the −114
       design target is missed by 0.7 dB.
   * - R-5
     - The kit's MOSFETs default ad, as, pd and ps to 0 and no instance set
       them, so no drain or source junction was simulated.
     - medium
     - Every MOSFET instance carries its areas and perimeters from its width
       and fingers.
     - ``tests/test_junctions.py``. vco bench range, rows bank_cover and
       bank_overlap.
     - vco bench, 9 points (65158f4): cover margin 304.9 MHz least (ff 125
       °C), overlap 204.7 % least (ss −40 °C), Kvco 267–336 MHz/V.
       ``tests/test_junctions.py`` passes (pytest at 2c41608).
   * - R-6
     - The up side is mirrored through one 10 µm² nfet and one 40 µm² pfet
       diode near weak inversion, so σ of the mismatch is about 2.4 % against
       2 %, and the 3σ static offset 30–42 ps.
     - medium
     - The up reference runs at full scale, 8 nfet units (30/3) pulling
       160 µA out of 8 pfet units (80/2), each with its cascode, for σ of
       about 0.4 % at code 6. A replica loop at vctrl was not built.
     - Row ref_spur_mismatch (10 samples at tt). pfd_cp bench with
       ``--samples 10``.
     - pfd_cp at tt (e55c6b3): 0.37 % nominal. pfd_cp at tt with 10 mismatch
       samples (d25dba8): 3σ mismatch 1.97 %, static offset 7–46 ps over the
       samples (pending cp_offset_mismatch). The spur bench behind
       ref_spur_mismatch is not built.
   * - R-7
     - The divider and buffer decks used an ideal 50 µA while the
       constant-gm outputs run 0.6 to 1.9 times it. The buffer's tail falls
       to 0.40–0.49 mA at ss −40 °C, where the chain stops, and the divider
       takes 4.5–5.8 mW at ff 125 °C.
     - high
     - icml and ibuf are mirrored from the V/R reference (2.5 units of
       20 µA each). The divider and outbuf decks take their current from
       olas_bias.
     - Bias bench ``icml_ua``, ``ibuf_ua``. Divider and outbuf benches at
       the 9 points and the crossings.
     - Bias bench, 9 points (e55c6b3): icml 43.0–62.2 µA, 0.83 to 1.21
       times tt. Divider and outbuf benches on the bias at tt, ss, ff and the
       crossings (6c8dd08): ÷32 everywhere. Delay 0.641 ns at ss and CML 3.17
       mW at ff miss their budgets, and the output buffer fails at ss_cold
       (Olas blocks). A divider with an AC-coupled converter and 12 tail
       units a latch met both at every corner and crossing (divider bench,
       17786db) and was withdrawn after run T at tt read 8.11 ps on it
       (sign-off rehearsal at f62aa06, note on the divider's delay). A
       mended buffer (outbuf bench at the corners and crossings, b4efbbe)
       toggled at ss_cold with 47.4 % duty and was withdrawn after the
       loop's run B at ss could not place its reference with it (note on
       the chain at ss, −40 °C).
   * - R-8
     - The dump amplifier sources at most 140 µA, half that with vctrl under
       0.55 V or over 1.2 V, while the register allows 320 µA (code 15). The
       dump node drifts and charge sharing returns.
     - medium
     - A class-AB follower (rail-to-rail input, 8 × 2.5 µA of quiescent
       current in the output) carries 320 µA either way.
     - pfd_cp bench ``dump15_dc_*`` and ``qfix15_*`` at code 15, out at
       0.4 V and vdd − 0.4 V.
     - pfd_cp at every point run (e55c6b3): dump within 1–12 mV of out at
       DC. A 4 ns one-sided pulse moves dump 160–210 mV and leaves up to
       40 fC, in acquisition only.
   * - R-9
     - The varactors' source, drain and body on vctrl add 0.5–1.2 pF, so C2
       is 2–3 pF and peaking at ff 125 °C reaches 1.81–1.90 dB.
     - medium
     - The C2 plate is 0.5 pF, so that plate, wire and C(vctrl) make
       1.5 pF. The model bench measures C(vctrl) at each lock point and adds
       it to C2, and run A's behavioural VCO carries it.
     - Model bench ``c_vctrl`` and row peaking at the 9 points.
     - Model bench, 9 points (12e58ba): C(vctrl) 0.75–1.13 pF, peaking
       1.58 dB at most (ff −40 °C).
   * - R-10
     - The reference was a zero-impedance 18 ps edge and fb drove the PFD
       alone. The mux's kit cell gives a 96 ps edge that delays the
       reference flop by 20–30 ps, so the +1.6 ps static offset would be
       about +25 ps on the chip.
     - medium
     - Every loop deck passes the reference through
       sky130_fd_sc_hd__a22o_1 and 150 µm of met2 (184 Ω, 33 fF) and loads
       fb with the route and six dfrtp_1 clock pins. The offset this shows
       is not fixed. A clock buffer after the mux, or equal buffers at the
       PFD's inputs, and a new up-reset trim are still to be built (note
       loop-static-offset-ref-path).
     - Loop bench run 0, ``static_offset_ps``.
     - Loop bench run 0 (b356216): +32.1 ps at tt, +50.2 ps at ss,
       against the 10 ps design.
   * - R-11
     - The run ended 1.7 µs after the step with the window mean still
       moving. On the model at tt the bench's figure was 0.57 ps where the
       distance from the final value was 3.6 ps, and 0.89 against 5.0 ps at
       225 MHz/V.
     - high
     - Run T's lock error is the largest distance over its last 20 cycles
       from run 0's static offset, the value of a loop started in lock.
       Run A, whose fb edge is behavioural, is judged against its own final
       stretch (the last 20 cycles' mean moved on by what the model's
       slowest mode still has to go), printed beside run T's. A run still
       moving shows a large error, not a crash. Runs T and A start with the
       pump's sources settled and the first pair 30 ps beyond run 0's
       offset; run T runs 80 cycles at 10 ps steps, run A 130 cycles. A
       first pair more than 10 ps from where the run placed it fails the
       run.
     - Loop bench ``lock_err_ps``. ``tests/test_loop.py``
       (test_a_decaying_tail_finds_its_final_value,
       test_the_lock_error_is_the_distance_from_the_given_settled_value,
       test_a_run_still_moving_shows_its_distance_and_what_is_left).
     - sign-off rehearsal, .ci/run on a clean clone of 30e4771: run A 0.54 ps at ss and 0.59 ps at ff; run T at tt read
       17.80 ps because its divider started one tank cycle earlier in the
       closed run than in the run that timed it (first pair −219 ps, placed
       at +30.7 ps). Fixed at 93c246a (fb timed with the pump on, first-pair
       check): run T at tt 1.32 ps against run 0's offset (signoff sim at 93c246a; run T 1257 CPU-s, seeds 401 CPU-s).
   * - R-12
     - The pump turned on with the first reference edge 0.5–8.5 ns later,
       and the offset rose from 490 to 600 ps before falling, about 85 % of
       the step away from the model's pure step.
     - medium
     - Run B starts in lock, the pump on from the operating point and the
       reference at run 0's offset at fb's own frequency, and steps 0.5 ns
       after 4 cycles. Runs T and A start the same way. The pump now keeps
       its units running into the dump while en is low (note
       cp-enable-kick): with en alone the up current is within 1 % 28 ns
       after en at tt; with hold falling as the logic closes the loop it
       read 96 ns at tt and over 300 ns at ff, which was the trapezoidal
       integration ringing; with Gear the enable deck reads 19.6, 23.2 and
       23.0 ns at tt, ss and ff (pfd_cp bench at d6fb6ea, note
       cp-close-turn-on).
     - Row step_agreement (loop bench ``step_gap_pct``, run B).
     - Run B, sign-off rehearsal, .ci/run on a clean clone of 30e4771: step_gap_pct 4.96 % (tt), 10.66 % (ss),
       3.78 % (ff). The ff miss of the previous run (23.32 %) came from the
       blocks' Kvco read at twice the swing (note model-vco-kick-swing).
   * - R-13
     - Nothing checked the division ratio. A ÷31 divider pulls the VCO to
       3875 MHz at vctrl ≈ 0.50 V, inside the window, and its lock error
       passes.
     - high
     - Run B counts the tank periods in every fb period.
     - Row loop_count (loop bench ``count_err``). ``tests/test_loop.py``
       (test_every_period_holds_32, test_a_divide_by_31_period_counts).
     - Run B, sign-off rehearsal, .ci/run on a clean clone of 30e4771: count_err 0 at tt, ss and ff, 16 fb
       periods each.
   * - R-14
     - The loop ran at ss and ff in CI but no row judged it. In that run ss
       slipped a cycle and ff ran to the rail.
     - high
     - Row loop_lock_corners reads run T at tt and run A at ss and ff,
       both in the sign-off. ``make loop CORNER=c`` (``OLAS_LOOP_FULL=1``)
       adds run T at ss and ff. The preset takes the code whose lock point
       lies nearest vmid (note loop-preset-at-window-edge).
     - Row loop_lock_corners at ss and ff.
     - First-landing bench with the new preset (df6ab8f): 1.29 ps at ss,
       0.01 ps at ff. sign-off rehearsal, .ci/run on a clean clone of 30e4771: run A 0.54 ps at ss, 0.59 ps
       at ff; run T at tt 1.32 ps against run 0's offset (signoff sim at 93c246a; run T 1257 CPU-s, seeds 401 CPU-s) (see R-11).
   * - R-15
     - The vco bench started 32 ngspice processes on 8 cores (about 2.3
       CPU-hours for 9 points) and the loop took about 40 minutes a corner,
       about 150 minutes on 2 cores against the 120-minute limit.
     - high
     - One ngspice process a point in the vco bench, the whole loop at tt
       only with run A at ss and ff. Every bench prints ``cpu_s``, and
       ``.ci/run`` prints them for each bench run with the wall time.
     - CI wall time and the printed ``cpu_s``.
     - Sign-off rehearsal, .ci/run on a clean clone of 30e4771:
       5294 s wall on 8 hardware threads (rows 3881 s, faults 1402 s), 480
       CPU-minutes printed with two model points missing (vco 704–1200 s a
       point, model 479–808, pn 581, loop 3014–3915 a corner with runs T
       and A, logic 52; the fault's model runs 78 CPU-minutes), over the
       250 aimed at (pending ci_cpu_budget). Sign-off rehearsal at f62aa06
       (nodesets in the vco bench, a shorter start-up deck in the model
       bench, one flop copy and shorter runs in the loop bench): 4551 s
       wall (rows 2739 s, faults 1786 s), 358.5 CPU-minutes (vco 89.9,
       model 79.0, loop 93.5, pn 8.1, logic 0.8, faults 87.2).
   * - R-16
     - The step comparison assumed 20 locked cycles before a later step.
       Fed the bench's own closing it returned NaN or 200 % on a perfect
       loop.
     - low
     - Run B starts in lock and steps after 4 cycles. The step is read from
       the run's reference edges, and the gap is taken from the mean before
       the step.
     - ``tests/test_loop.py`` (test_the_models_own_response_has_no_gap,
       test_a_response_twice_the_models_has_a_full_gap,
       test_a_correction_of_the_wrong_sign_shows). ``tests/test_model.py``
       (test_step_gap_of_the_models_own_response_is_zero).
     - Run B, sign-off run at 363348a: the step taken from the run 500.0 ps at
       every corner, gaps 4.32–23.32 %.
   * - R-17
     - An amplitude loop on vint fails with either tail. With the
       current-fed tail 0.3 V of vint moved the swing per mA by 2 %, where
       ss 125 °C needs +23 %. With the core held by vint over a grounded
       tail and L1's tap at vdd, M1/M2 see 2.24–2.54 V at ff.
     - high
     - The amplitude loop acts on the tail source, not on vint. L1's tap
       comes from a native follower rail (1.135–1.188 V at the operating
       points) and the detector's target is about 0.95 V differential peak.
       The vco bench reads stress through the start-up as well, and the pn
       estimate carries the noise of vint, the rail and the loop's nodes.
     - vco bench ``stress_*_v`` and ``stress_start_*_v`` at the 9 points.
     - vco bench at ff 125 °C (8ce406d): 1.76 V in operation and through
       start-up, bank switch 1.80 V. vco bench, 9 points (65158f4): 1.75 V in
       operation (ff 125 °C), 1.80 V through start-up (ff −40 °C).
   * - R-18
     - loop_lock at tt would be judged on the behavioural run whenever the
       whole loop ran past 30 minutes, and it took 40 CPU-minutes for
       1.8 µs.
     - medium
     - Only run T, the whole transistor loop, gives loop_lock, with
       ``lock_run_transistor`` = 1, and run A never stands in for it. Run T
       runs with ngspice's default solver (KLU ran four times slower, note
       loop-klu-slow), from a vctrl its own deck measures, 80 cycles at
       10 ps steps, started with the pump settled (note loop-run-t-cpu).
     - Row loop_lock at tt with ``lock_run_transistor``.
     - sign-off rehearsal, .ci/run on a clean clone of 30e4771: run T 1782 CPU-s and its two seed runs 426 CPU-s
       on a loaded machine, 2208 CPU-s together against 30 minutes. Sign-off
       rehearsal at f62aa06 (70 cycles, one flop copy): 1071 CPU-s and 374
       CPU-s, 1445 together, within the 30 minutes. Run T at 801defe
       (`signoff sim`): 1.19 ps against run 0. Its lock error: see R-11.
   * - R-19
     - The CPU budgets summed to 160 CPU-minutes against the 150 stated,
       and the landing's rates put the benches at 250–330 CPU-minutes.
     - medium
     - Every bench prints ``cpu_s``, the loop bench each run's as well, and
       ``.ci/run`` prints them with their total and the wall time.
     - CI's printed ``cpu_s`` total and wall time.
     - Sign-off rehearsal, .ci/run on a clean clone of 30e4771:
       5294 s wall on 8 hardware threads (rows 3881 s, faults 1402 s), 480
       CPU-minutes printed with two model points missing (vco 704–1200 s a
       point, model 479–808, pn 581, loop 3014–3915 a corner with runs T
       and A, logic 52; the fault's model runs 78 CPU-minutes), over the
       250 aimed at (pending ci_cpu_budget). Sign-off rehearsal at f62aa06
       (nodesets in the vco bench, a shorter start-up deck in the model
       bench, one flop copy and shorter runs in the loop bench): 4551 s
       wall (rows 2739 s, faults 1786 s), 358.5 CPU-minutes (vco 89.9,
       model 79.0, loop 93.5, pn 8.1, logic 0.8, faults 87.2).
   * - R-20
     - Run B started at an imposed alignment, and 30 % of any misalignment
       was left after ten cycles. A true +25 ps offset read about 17 ps, so
       a 14 ps design passed the 10 ps budget.
     - medium
     - Run 0 (mux cell, routes, PFD, pump, filter, the divider's last two
       TSPC stages, C1 held at the lock point) finds the fb placement of
       zero net charge from a probe at ±200 ps and two false-position
       steps. Run B starts at that offset and steps 0.5 ns.
     - Loop bench ``static_offset_ps`` and ``final_vs_run0_run_t_ps`` at
       tt.
     - Loop bench run 0 (b356216): +32.1 ps at tt. Run 0, sign-off rehearsal, .ci/run on a clean clone of 30e4771:
       +0.74 ps at tt. Run T against run 0: 1.32 ps against run 0's offset (signoff sim at 93c246a; run T 1257 CPU-s, seeds 401 CPU-s) (see R-11).
       With the VCO's C(vctrl) on vctrl (R-40), run 0 reads +6.30 ps at tt and
       run T 4.62 ps against it (``signoff sim`` loop at b285714).
   * - R-21
     - The ADC clock stops at ss, 1.71 V, −40 °C with high passives (no
       duty at 4.00 GHz, 29.5 % at 3.84 GHz).
     - high
     - The mended buffer of b4efbbe, landed as it was measured. Its load
       is the ADC's clock pins through a route estimate (600 µm of met4 a
       side and 150 fF of pin) in the outbuf, loop and vco benches.
     - Rows adc_clock and adc_clock_duty, outbuf bench at the 9 points.
     - outbuf bench, 9 points, ``signoff sim`` at 55bf59c: 0 missed
       edges, worst duty 3.32 % from 50 % (ss −40 °C).
   * - R-22
     - Class C cannot form at a current-fed tail that is high impedance
       at 2f0, and the class-B figures were read at half the class-C
       current.
     - high
     - Class B is now held at the class-C current (within 1 %). The
       class-C mode with an AC-grounded tail waits until the
       specification stands.
     - vco bench, 9 points.
     - vco bench at efc300a: at one current class C moves M1's conduction
       by −1.1 to +0.5 points and adds 1.6–5.0 % swing per mA. Open
       (pending vco_class_bc).
   * - R-23
     - Runs B and T placed the first pair from a separate transient, and
       the divider's start fell one tank cycle apart (+251.9 ps placed at
       +0.8 ps at ss).
     - high
     - Runs B and T run one transient each: it pauses after fb's first
       edges, alters the reference's sources and en_cp's edge, and
       resumes. The first pair must land within 10 ps of its placement.
     - Paused-placement deck tests; loop bench at ss, and at ss with 1 fF
       on one tank side (a patch applied to a copy).
     - ``signoff sim`` loop at b50b4b2: first pair within 1.6 ps of its
       placement at tt, ss and ff, and 1.05 ps off with 1 fF, where the
       divider started 257 ps later.
   * - R-24
     - The transistor lock run is a small-signal check at a calibrated
       vctrl, and nothing said so.
     - medium
     - The figure lock_run_t_calibrated_30ps_110cycles names run T.
       ``make loop`` runs the whole transistor loop from the logic's
       preset with at least 0.25 rad of error (bench loop_full).
     - Loop bench at tt; loop_full at tt.
     - Run T at b285714: 4.62 ps against run 0. The loop_full run at tt
       and its result are in the loop document.
   * - R-25
     - Run A was judged against its own extrapolated final value, which
       reads 0.66 ps where the true distance is 3.81 ps.
     - high
     - Run A is placed from and judged against its own run 0, made from
       its deck opened at C1.
     - The judge on the model's 30 ps, 70-cycle response at tt.
     - Test passes; run A at 6c3086d: 1.62 ps (ss), 2.87 ps (ff).
   * - R-26
     - The blocks put 4.00 GHz at 0.797 V and the whole deck at 0.864 V,
       and the model took the pump's DC current.
     - high
     - The VCO points are read once settled, the loop bench's preset
       points at run T's step, and the pump's gain is its charge per unit
       phase with the VCO's C(vctrl) on vctrl.
     - Loop bench prints f_gap_whole_pct and kvco_gap_whole_pct; unit
       tests of the settled read and the phase gain.
     - Loop bench at tt, b285714: f gap 0.011 %, Kvco gap 3.5 %; pump
       gain 135.95 µA against 140.4 µA DC.
   * - R-27
     - step_agreement over 12 cycles could not see the loop's zero.
     - high
     - Run B runs 40 cycles after the step; the model's gain and C1 are
       fitted to the response, with the fitted and model peaking and
       overshoot printed.
     - tests/test_loop_step.py: C1 at 0.35 gives a fitted peaking of 3.34
       dB and an overshoot 16.8 points over the model's.
     - Loop bench at tt, b285714: step_gap_pct 3.27 %, overshoot 10.4 %
       against 10.7 %, fitted peaking 1.06 dB against 0.97 dB.
   * - R-28
     - The amplitude path's FM noise was taken at the DC operating point.
     - high
     - Built and run, not in this tree: FM noise at the frozen points of
       the cycle and settled sensitivities gave −110.59 dBc/Hz at ss
       against −113.63.
     - pn bench at ss.
     - Open (pending pn_oscillating_state).
   * - R-29
     - Settled VCO figures had no settledness check (band end at ss 125
       °C still rising).
     - medium
     - Settled runs go on in 10 ns windows until two agree; the bench
       fails, naming the reading, when the last two differ by more than
       0.5 %.
     - tests/test_vco_measure.py (the review's rise fails); vco bench at
       9 points.
     - vco bench at efc300a: 9 points settled in 4–16 windows; band end
       0.690 V at ss 125 °C (pending vco_band_end_swing_ss_hot).
   * - R-30
     - A reversed supply probe read the buffer at −14.26 mW and the row
       passed.
     - high
     - A block whose mean supply current is not positive fails the loop
       bench, naming the block.
     - Reversed, dead, missing and NaN probe cases in
       tests/test_loop_step.py.
     - Pass.
   * - R-31
     - The .noise-to-dBc/Hz chain had no known-answer test.
     - medium
     - Built and run, not in this tree: an RLC tank through the chain
       against Leeson's closed form.
     - tests/test_pn_known_answer.py.
     - Open (pending pn_oscillating_state); −123.527 against −123.527
       dBc/Hz where it ran.
   * - R-32
     - A bank override written during CLOSE was lost.
     - high
     - CLOSE acts on a relock request as the other closed states do.
     - Logic bench cases override_in_close, restart_locked,
       clear_loss_of_lock, switch_to_stopped_ref_b.
     - Logic bench at c05b24c: 0 failures of 65; locks on the override
       code.
   * - R-33
     - The bench passed a dead restart bit and a dead loss-of-lock clear.
     - medium
     - Cases for both; a full lint gates row logic_lint.
     - tests/test_logic_mutants.py applies both mutants to copies and
       runs the bench.
     - Both mutants fail the bench; lint_warnings 0 at c05b24c.
   * - R-34
     - locked rises about 31 µs after reset and no document said so.
     - medium
     - The bench prints the reset-to-locked time at both frequencies; the
       README gives it beside the lock time.
     - Logic bench.
     - 30.89 µs (3.84 GHz), 29.68 µs (4.00 GHz) at c05b24c.
   * - R-35
     - The logic bench's loop ignored Icp, R, C1, C2 and Kvco, and its
       code tables were stale.
     - medium
     - fb edges come from the model's phase transient with Icp from the
       pump register; the tables are regenerated by tb/code_tables.py
       from the vco bench.
     - Cases pump_default_pull_in and pump_weak_pull_in.
     - Pass at c05b24c: pump code 0 slips 3 cycles and flags loss of
       lock.
   * - R-36
     - Selecting a dead reference never set ref_lost.
     - high
     - The watchdog is held only while a switch is in progress.
     - Case switch_to_stopped_ref_b.
     - Pass at c05b24c.
   * - R-37
     - The model's start-up deck did not run the RTL's schedule.
     - medium
     - Class C and the first window at 16 and 36 reference cycles and 17
       sequencer cycles, derived from the logic's package.
     - Unit tests in tests/test_model.py.
     - Pass; the model bench prints 16, 36 and 17 (e78ae90).
   * - R-39
     - The search can land on either of two codes, and the benches
       simulate one.
     - medium
     - olas_model.reachable_codes; the model bench prints the set and
       bounds the landing over it.
     - Unit tests of reachable_codes.
     - Model bench done at e78ae90; loop and pn benches not yet (pending
       loop_pn_reachable_codes).
   * - R-40
     - Run A sat 6–7 ps from a run 0 with its fb edge at ss.
     - high
     - Traced to that run 0 having no C(vctrl) on vctrl. Run A's own run
       0 keeps it, and the transistor run 0 now carries the VCO's
       C(vctrl) too, which moved it +4.4 to +7.1 ps.
     - tests/test_loop_run_a.py, tests/test_loop_run0.py.
     - Run A started at its run 0 stays within 0.51 ps (ss) and 0.15 ps
       (ff) over 80 cycles (6c3086d).
   * - R-41
     - The ADC clock's judges could pass a dead tank and a hunting duty
       loop.
     - high
     - Expected edges from the frequency and window on the tank and the
       pins; the worst cycle over at least 40 ns; a short input fails;
       0.7 V differential through the tank's impedance, both frequencies
       in one process.
     - tests/test_outbuf_clock.py: silent input fails, a 45–58 % hunt
       reads 8.0 %.
     - Pass.
   * - R-42
     - The new rows ahead of the loop pushed CI past its limits.
     - medium
     - The loop's rows lead the locked file; the model bench runs two
       lanes after its code table and simulates only the codes the search
       can ask for; run T starts as soon as its inputs exist.
     - ``.ci/run`` prints each bench's CPU and its wall time.
     - See the sign-off run of this tree (``.ci/run`` on a clean clone of
       8341076).
   * - R-43
     - R-21's first recipe for S2 had a counter-example.
     - medium
     - The mended cell as it is; no S2 change, because the rows pass.
     - adc_clock rows at ss −40 and 125 °C.
     - 3.32 % and 0.68 %, 0 missed (55bf59c).
   * - R-44
     - The divider's and buffer's jitter in the model were assumed (100
       and 50 fs).
     - low
     - Built and run, not in this tree: each stage's device noise over
       its slew.
     - tests/test_edge_noise.py.
     - Open (pending pn_oscillating_state).
   * - R-45
     - From reset the core started in L3's 16 GHz mode; at ff −40 °C the
       search kept code 12.
     - high
     - Rail filter precharged while en is low.
     - Start-up bench, 13 points.
     - Met at 7 points; 6 open (pending).

# Olas design review: findings, their tests and their last results

One row for each finding of the design review of the architecture plan
(DR-1 to DR-10) and of the second review of the plan, with the test or run
that covers it and that run's last result. "Not built yet" names the part of
the work that will build the test; each such item also stands in
`signoff/pending`. Figures name the run that made them: `signoff sim
signoff/olas.toml BENCH --corner C [--at temp=T]` on the committed files.

| finding | test or run | last result |
|---|---|---|
| DR-1 loop gain spread: Icp·R must follow the supply only | bias bench: iref (V/R on res_high_po_1p41, the filter's kind and width) times a 9.6 kΩ resistor of the filter's kind, `iref_rf_v`, at tt, ss, ff and the cross temperatures | 0.1919 V at tt; 0.1813–0.2023 V over tt, ss, ff, ss −40 °C, ff 125 °C, tt −40 °C, tt 125 °C: −5.5 % to +5.4 % of tt, inside ±10 % (the supply's ±5 %). Bandwidth and peaking at every corner need the model bench: not built yet |
| DR-2 the VCO's current from a mirrored source, class B start then class C, device stress | vco bench (core current, start-up from en, stress of every core device, varactor and bank switch) and the loop bench | tt 27 °C: 4.00 mA, start-up 183 ns (class B, class C at 150 ns), largest Vds 1.83 V, Vgs 1.14 V, Vgd 1.79 V, varactor 1.45 V, switch 1.66 V: within 1.89 V. ff −40 °C: Vds 2.01 V, Vgd 2.06 V, over 1.89 V (item vco_stress_ff) |
| DR-3 amplitude and stress at the cross corners | vco bench at every corner and temperature | tt 0.92 V differential peak; ss 125 °C 0.57 V (under 0.7 V, item vco_amplitude_ss); ff −40 °C 1.29 V at the 4 GHz code, 1.34 V at code 15 (over 1.3 V) |
| DR-4 binary search lands one-sided | logic bench sweep of every code boundary; model bench landing distance | not built yet (RTL and model bench); the vco bench prints reach_min_mhz: 116 MHz at tt, 86 MHz at ss 125 °C (item dr4_search_landing) |
| DR-5 drift after calibration | vco bench drift at the code nearest 4.0 GHz over −40, 27, 125 °C | not printed by the bench yet; read from its code tables at fixed code and vmid: about 80 MHz from −40 to 125 °C at ss and ff, over the 40 MHz budget (item dr5_drift) |
| DR-6 lock detector misses slow slips | logic bench cases (±1e−3, ±5e−3, jitter, no lock) | not built yet (item dr6_lock_detect) |
| DR-7 a missing or stopped reference freezes the logic | logic bench cases (ref_a absent, reference stops mid-run and mid-search) | not built yet (item dr7_reference_loss) |
| DR-8 search before bias, vmid and vctrl settle | bias bench ready time; pfd_cp bench hold precharge; start-up deck's first-window error (model bench) | ready 112 ns at tt, 72–192 ns over tt, ss, ff and the cross temperatures (≤ 0.4 µs); hold drives vctrl and c1 through 301 Ω at tt (≤ 0.5 kΩ) and settles both within 5 mV of vmid from 0 V in 116 ns. Open: on a supply ramp ready rises before the currents settle (item dr8_ready_on_supply_ramp); the start-up deck is not built yet (item dr8_startup_deck) |
| DR-9 power under-costed | loop bench power per block at tt, in lock with the 200 fF ADC load | `signoff run` (make test, clean clone), loop bench at tt: 25.26 mW in all (limit 32 mW): VCO 6.93, divider 3.21, output buffer 13.90 (over its 13 mW budget, item outbuf_power), bias 0.66, pump 0.50, PFD 0.06 mW |
| DR-10 static offset against a 5 ps edge criterion | loop bench (lock_err_ps from the settled value, static_offset_ps apart); pfd_cp bench (t_on, mismatch at 0.4 V, vmid, vdd − 0.4 V) | `signoff run` (make test, clean clone), loop bench at tt: lock_err_ps 0.97 ps measured from the settled value, static offset +1.64 ps reported on its own (design ≤ 10 ps); at ss +7.4 ps and ff −6.3 ps (`signoff sim ... loop --corner ss|ff`, lock_err 1.29 and 0.01 ps); pfd_cp bench: t_on 0.36–0.42 ns at tt, 0.27–0.58 ns over tt, ss, ff; mismatch ≤ 0.95 %. Open: the offset over the vctrl window (item cp_offset_vs_vctrl) and the charge-balance trim after extraction (item cp_offset_trim) |
| Second review, case 1: a reference switch puts a runt on clk_half | held for the plan, by reading: the plan clears the old enable asynchronously at a time unrelated to that reference. Rule for the design written in the control logic's description (olas_ctrl, 'Reference mux'): hold the ref/2 divider and clk_half logic in reset through the switch, release synchronously after two cycles of the new reference; logic bench case with a swept clear offset | not built yet (item review2_case1_ref_mux_runt) |

* Olas behavioural blocks: stand-ins with the ports of the transistor blocks
* (Olas blocks), for the behavioural loop (loop_behav) and
* the loop bench's run A.
*
* CONVENTIONS
* - Timing by algebra, state by latches: every edge that sets a phase (fb's
*   rising edge, up and dn) is an algebraic, smooth function of the input
*   edge that causes it, centred on its vdd/2 (or zero) crossing and a few
*   time steps wide; latches and counters only arm or hold it, settled
*   before the edge arrives, so no edge carries a latch delay or the time
*   grid (notes model-divider-edge-jitter, model-pfd-partial-reset).
* - Logic pins are read against vdd/2 of the block's own supply pins.
* - Internal states are normalised to 0..1 V on 100 pF nodes (charge far
*   above ngspice's chgtol, so its truncation control sees them), driven by
*   conductances that give tau = 4 to 5 ps.  Edges use olas_sstep, a
*   polynomial smooth step that is exactly 0 and 1 outside its window, so
*   no state creeps between edges (note model-pfd-creep).
* - State that must start defined is forced at the operating point with
*   (time > 0 ? 0 : 1): time is 0 in the DC solution, so the forcing term
*   vanishes in the transient (ngspice's u(0) is 0.5, so u(time) is not
*   used).  With `uic` (nodes start at 0) the divider's first fb edge came
*   31 1/4 input cycles in (8.38 ns at 3.73 GHz) instead of at the first
*   rising crossing; the ratio is the same.
* - Bias pins (ivco, ibias, iref) and vint are unloaded: 1 Tohm to vss only
*   keeps a pin defined when nothing drives it.
* - The divider's counter is XSPICE (adc_bridge, d_tff, dac_bridge): a deck
*   that includes it gets ngspice's "Reducing trtol to 1 for xspice 'A'
*   devices", i.e. a tighter time step everywhere.
* - Speed: the behavioural loop (loop_behav) runs 2.5 us of 4 GHz at 5 ps
*   steps (576k time points) in 70 to 125 s, depending on the machine's load.

* smooth step: 0 below x = 0, 1 above x = 1, 6x^5 - 15x^4 + 10x^3 between
* (continuous to the second derivative, symmetric about x = 0.5, so an edge
* made with it is centred on its input's mid-point)
.func olas_sstep(x) {min(1,max(0,x))**3*(10 - 15*min(1,max(0,x)) + 6*min(1,max(0,x))**2)}

*------------------------------------------------------------------------------
* olas_vco_bhv: phase-integrating VCO.
*   f = f8 + fstep*(8 - code) + kvco*(vctrl - vdd/2) + kvco2*(vctrl - vdd/2)^2
*   code = 8*b3 + 4*b2 + 2*b1 + b0 (code 0 the highest frequency).
* The phase is held as theta = integral of (f - fnom) dt, in cycles, on a
* 1 pF capacitor (1 V = 1 cycle); the output phase is fnom*time + theta.
* fnom*time is exact in double precision, and theta stays small near lock
* (it grows only with the offset f - fnom: -160 cycles a microsecond at
* 3.84 GHz), so double precision holds the phase far below 1 fs over many
* us, where a plain phase integrator would reach 4000 cycles a us.
* Outputs: differential sine, aout single-ended peak around vdd - vcm_drop,
* like the LC tank (1 V differential peak by default).  phi0 is the phase
* at t = 0: 0.75 cycle puts outp at its trough, so a divider starts from a
* clean low input and its first rising crossing is 1/4 cycle in.
*------------------------------------------------------------------------------
.subckt olas_vco_bhv outp outn vctrl b3 b2 b1 b0 en vdd vss ivco vint
+ f8=4e9 kvco=300e6 kvco2=0 fstep=60e6 fnom=4e9 aout=0.5 vcm_drop=0.2 phi0=0.75
+ cvctrl=1e-18
* bank code from the CMOS pins, binary, b3 the MSB
Bcode code vss V = 8*u(V(b3,vss)-V(vdd,vss)/2) + 4*u(V(b2,vss)-V(vdd,vss)/2)
+ + 2*u(V(b1,vss)-V(vdd,vss)/2) + u(V(b0,vss)-V(vdd,vss)/2)
* frequency offset from fnom, in GHz (node volts); vmid taken as vdd/2;
* kvco2 (Hz/V2) bends the tuning law as a fit of the transistor VCO does
Bdf df vss V = (f8 + fstep*(8 - V(code)) + kvco*(V(vctrl,vss) - V(vdd,vss)/2)
+ + kvco2*(V(vctrl,vss) - V(vdd,vss)/2)**2 - fnom)*1e-9
* the varactors' load on vctrl, measured with the tank running (R-9)
Cvc vctrl vss {cvctrl}
* phase integrator: 1 pF, 1 mA per GHz gives 1 V (one cycle) per ns per GHz;
* zero current at the operating point so theta starts at 0
Cth th vss 1p
Bth vss th I = (time > 0 ? 1 : 0)*V(df)*1e-3
Rth th vss 1e12 $ DC path only: tau = 1 s, no effect over the run
* enable: amplitude on/off (the phase keeps running, as the ideal tank would)
Ben ena vss V = u(V(en,vss)-V(vdd,vss)/2)
Bp outp vss V = V(vdd,vss) - vcm_drop + aout*V(ena)*sin(6.283185307179586*(fnom*time + phi0 + V(th)))
Bn outn vss V = V(vdd,vss) - vcm_drop - aout*V(ena)*sin(6.283185307179586*(fnom*time + phi0 + V(th)))
* unloaded bias and reference pins
Rivco ivco vss 1e12
Rvint vint vss 1e12
.ends olas_vco_bhv

*------------------------------------------------------------------------------
* olas_vcodiv_bhv: VCO and divide-by-32 in one, for a loop whose VCO and
* divider are fitted to their benches (the loop bench's run A).
*   f = f0 + k1*(vctrl - vfit) + k2*(vctrl - vfit)^2, the fit at one code
* The VCO's excess phase is integrated as in olas_vco_bhv; fb is the divided
* phase, (fnom*(time - tdiv - dly) + theta)/n cycles, with a tanh edge (edge 0.02
* gives ~56 ps at 125 MHz) through rout.  The divider's delay tdiv is a fixed phase: theta is
* not delayed with it, which moves the edge by (f - fnom)*tdiv/f (under 1 ps
* 10 MHz away from lock) and leaves out 0.4 ns of the loop's 4.4 ns delay.
* No 4 GHz node, so the time step follows the PFD and the pump alone.
* The load on vctrl is the measured C(vctrl) (R-9).  The pin dly delays fb
* by its volts in ps: run A ties it to vss, and its run 0 opens the loop
* with k1 = k2 = 0 and moves fb with it.
*------------------------------------------------------------------------------
.subckt olas_vcodiv_bhv vctrl en fb dly vdd vss
+ f0=4e9 k1=300e6 k2=0 vfit=0.9 fnom=4e9 tdiv=0.45n n=32 phi0=0 cvctrl=1p rout=300 edge=0.02
Cvc vctrl vss {cvctrl}
Bdf df vss V = (f0 + k1*(V(vctrl,vss) - vfit) + k2*(V(vctrl,vss) - vfit)**2 - fnom)*1e-9
Cth th vss 1p
Bth vss th I = (time > 0 ? 1 : 0)*V(df)*1e-3
Rth th vss 1e12
Ben ena vss V = u(V(en,vss)-V(vdd,vss)/2)
Bfb fbi vss V = V(vdd,vss)*V(ena)*0.5*(1 + tanh(sin(6.283185307179586*((fnom*(time - tdiv
+ - 1e-12*V(dly,vss)) + V(th))/n + phi0))/edge))
Rfb fbi fb {rout}
.ends olas_vcodiv_bhv

*------------------------------------------------------------------------------
* olas_divider_bhv: ideal divide-by-32.
* Timing by algebra, state by a counter: a ripple chain of five XSPICE
* toggle flip-flops counts the input's FALLING zero crossings (a
* down-counter), so its state is settled and still through every RISING
* crossing; fb's rising edge is the input's own rising crossing,
* c0 = 0.5*(1 + tanh(vin/0.2)), gated by the decoded state 0 (sa).  The
* edge is an algebraic function of the input, centred exactly on its zero
* crossing, with no delay and no time-step dependence (the adc_bridge's
* sampling jitter moves only the counter, 125 ps before it matters).
* A hold latch f keeps fb high after the edge and clears it in states
* 14, 12, 10, 8 (decoded so that no ripple transient can glitch it), so fb
* is high for ~18 of 32 input cycles.  fb is CMOS 0/vdd, low when en is low.
*------------------------------------------------------------------------------
.subckt olas_divider_bhv inp inn fb en ibias vdd vss
* edge: a = 0.2 V spans about +-8 ps of a 1 V, 4 GHz zero crossing, several
* time steps at 50 steps a cycle
Bc0 c0 vss V = 0.5*(1 + tanh(V(inp,inn)/0.2))
* counter clock: rises at the falling crossing
Bk0 k0 vss V = 1 - V(c0)
Ak0 [k0] [dk0] olas_div_adc
* toggle chain, all delays 1 ps, state 0 at the start
Ad1 dhi dk0 dlo dlo dq1 dq1b olas_div_tff
Ad2 dhi dq1 dlo dlo dq2 dq2b olas_div_tff
Ad3 dhi dq2 dlo dlo dq3 dq3b olas_div_tff
Ad4 dhi dq3 dlo dlo dq4 dq4b olas_div_tff
Ad5 dhi dq4 dlo dlo dq5 dq5b olas_div_tff
Ahi dhi olas_div_one
Alo dlo olas_div_zero
* decoded state: sa = state 0 (all q low); rf = states 14, 12, 10, 8
Asa [dq1 dq2 dq3 dq4 dq5] dsa olas_div_nor
Arf [~dq5 dq4 ~dq1] drf olas_div_and
Ada [dsa drf] [sa rf] olas_div_dac
* hold latch: set while sa*c0 (tau 5 ps: 100 pF, 20 S), cleared by rf;
* 0 at the OP (fb there is sa*c0 alone)
Cf f vss 100p
Bf vss f I = (time > 0 ? 1 : 0)*20*(V(sa)*V(c0)*(1 - V(f)) - V(rf)*V(f))
+ - (time > 0 ? 0 : 1)*20*V(f)
Ben ena vss V = u(V(en,vss)-V(vdd,vss)/2)
Bfb fb vss V = V(vdd,vss)*max(V(sa)*V(c0), V(f))*V(ena)
Ribias ibias vss 1e12
.model olas_div_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model olas_div_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
.model olas_div_one d_pullup(load=0)
.model olas_div_zero d_pulldown(load=0)
.model olas_div_nor d_nor(rise_delay=1p fall_delay=1p)
.model olas_div_and d_and(rise_delay=1p fall_delay=1p)
* decoded levels as 0..1 V with 20 ps ramps: settled ~30 ps after a falling
* crossing, ~80 ps before the next rising one at 4.5 GHz
.model olas_div_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.ends olas_divider_bhv

*------------------------------------------------------------------------------
* olas_pfd_bhv: ideal tri-state PFD.
* Timing by algebra, state by latches: up = max(sr*eu, hu)*(1 - ro), dn the
* same from fb (normalised), where sr, sf are the ref and fb edges
* themselves (smooth, centred on vdd/2), eu, ed are "armed" states (set
* while their input is low, cleared by the reset), hu, hd hold an output
* high after its input falls, and ro is one reset that ends up and dn with
* the same waveform, so the pump's net charge is Icp x (t_fb - t_ref)
* exactly, whatever the time step.  Reset: up AND dn through an RC delay
* into a latch, so the coincident up/dn pulse lasts ~0.3 ns (no dead zone)
* and the reset always completes.  CMOS outputs, all low while en is low.
*------------------------------------------------------------------------------
.subckt olas_pfd_bhv ref fb up upb dn dnb en vdd vss
* edges: a smooth step over 0.25..0.75 vdd of the input (10 ps of a 20 ps
* CMOS edge), exactly 0 and 1 outside it, so nothing creeps between edges;
* arming only below 0.2 vdd, where the edge is exactly 0, so a falling
* input cannot leave a partial pulse behind
Bsr sr vss V = olas_sstep((V(ref,vss)/V(vdd,vss) - 0.25)/0.5)
Bsf sf vss V = olas_sstep((V(fb,vss)/V(vdd,vss) - 0.25)/0.5)
Bar ar vss V = 1 - olas_sstep((V(ref,vss)/V(vdd,vss) - 0.05)/0.15)
Baf af vss V = 1 - olas_sstep((V(fb,vss)/V(vdd,vss) - 0.05)/0.15)
Ben ena vss V = u(V(en,vss)-V(vdd,vss)/2)
* armed states: tau 4 ps (100 pF, 25 S); set while the input is low and no
* reset; cleared by the reset; at the OP armed exactly when the input is low
Ceu eu vss 100p
Beu vss eu I = (time > 0 ? 1 : 0)*25*((1 - V(r))*V(ar)*(1 - V(eu)) - V(r)*V(eu))
+ + (time > 0 ? 0 : 1)*25*(V(ar) - V(eu))
Ced ed vss 100p
Bed vss ed I = (time > 0 ? 1 : 0)*25*((1 - V(r))*V(af)*(1 - V(ed)) - V(r)*V(ed))
+ + (time > 0 ? 0 : 1)*25*(V(af) - V(ed))
* outputs before the reset: the armed edge, max'ed with a hold latch (tau
* 4 ps) set by it, so an output stays high if its input falls before the
* reset (a short fb pulse); the edge itself stays algebraic; 0 at the OP
Bau au vss V = max(V(sr)*V(eu), V(hu))
Bad ad vss V = max(V(sf)*V(ed), V(hd))
Chu hu vss 100p
Bhu vss hu I = (time > 0 ? 1 : 0)*25*((1 - V(r))*V(sr)*V(eu)*(1 - V(hu)) - V(r)*V(hu))
+ - (time > 0 ? 0 : 1)*25*V(hu)
Chd hd vss 100p
Bhd vss hd I = (time > 0 ? 1 : 0)*25*((1 - V(r))*V(sf)*V(ed)*(1 - V(hd)) - V(r)*V(hd))
+ - (time > 0 ? 0 : 1)*25*V(hd)
* reset: (ref edge armed) AND (fb edge armed) through the RC delay rd
* (tau_d = 0.43 ns: half-way 0.3 ns after the later edge), into a
* regenerative latch rl: set when rd passes 0.5, cleared once rd has decayed
* below 0.2 (~0.4 ns after the armed states clear), so the reset always
* completes; the armed states see only its copy r, so they clear only
* once rl has latched.  en low holds the reset on.
Crd rd vss 100p
Brd vss rd I = 100p/0.43n*(V(au)*V(ad) - V(rd))
Bclr clr vss V = 0.5*(1 + tanh((0.2 - V(rd))/0.02))
Crl rl vss 100p
Brl vss rl I = 25*((1 - V(clr))*(max(0.5*(1 + tanh((V(rd) - 0.5)/0.02)),
+ 0.5*(1 + tanh((V(rl) - 0.5)/0.1))) - V(rl)) - V(clr)*V(rl))
* two copies of the latch: ro gates the outputs off (rl 0.2..0.4), r clears
* the armed and hold states (rl 0.6..0.8), so up and dn are both gated to 0
* before either state starts to clear and end with the same waveform
Bro ro vss V = min(1, olas_sstep((V(rl) - 0.2)/0.2) + (1 - V(ena)))
Br r vss V = min(1, olas_sstep((V(rl) - 0.6)/0.2) + (1 - V(ena)))
Bup up vss V = V(vdd,vss)*V(au)*(1 - V(ro))
Bupb upb vss V = V(vdd,vss)*(1 - V(au)*(1 - V(ro)))
Bdn dn vss V = V(vdd,vss)*V(ad)*(1 - V(ro))
Bdnb dnb vss V = V(vdd,vss)*(1 - V(ad)*(1 - V(ro)))
.ends olas_pfd_bhv

*------------------------------------------------------------------------------
* olas_cp_bhv: ideal current pump.  Icp = 20 uA x (code + 1), code from
* icp3..icp0 (binary, icp3 the MSB); up sources Icp into out, dn sinks it,
* with infinite output resistance.  The current is linear in up/vdd and
* dn/vdd (clipped to 0..1), so the charge is exactly the pulses' integral.
* hold (high) turns the pump off and drives out and c1 from vmid through
* 0.5 kohm each (DR-8).  en low turns
* the pump off.  upb/dnb are read by nothing (the ideal switch needs one
* phase); iref is unloaded.
*------------------------------------------------------------------------------
.subckt olas_cp_bhv up upb dn dnb out c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd vss
+ iunit=20u rhold=500
Bcode code vss V = 8*u(V(icp3,vss)-V(vdd,vss)/2) + 4*u(V(icp2,vss)-V(vdd,vss)/2)
+ + 2*u(V(icp1,vss)-V(vdd,vss)/2) + u(V(icp0,vss)-V(vdd,vss)/2)
Bh h vss V = 0.5*(1 + tanh((V(hold,vss)/V(vdd,vss) - 0.5)/0.02))
Ben ena vss V = u(V(en,vss)-V(vdd,vss)/2)*(1 - V(h))
Bsu su vss V = max(0, min(1, V(up,vss)/V(vdd,vss)))
Bsd sd vss V = max(0, min(1, V(dn,vss)/V(vdd,vss)))
* pump current into out
Bicp vss out I = iunit*(V(code) + 1)*V(ena)*(V(su) - V(sd))
* hold switches: out and c1 to vmid through rhold
Bho vss out I = V(h)*(V(vmid,vss) - V(out,vss))/rhold
Bhc vss c1 I = V(h)*(V(vmid,vss) - V(c1,vss))/rhold
Riref iref vss 1e12
Rupb upb vss 1e12
Rdnb dnb vss 1e12
.ends olas_cp_bhv

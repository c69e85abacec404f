* loop_behav: the behavioural Olas loop at 4.00 GHz.
* Behavioural VCO, ideal divide-by-32, ideal tri-state PFD and pump (the
* behavioural blocks) around the filter cell olas_lpf (Loop model, Loop
* design: R 9.6 kohm, C1 54 pF, C2 1.5 pF at tt; Icp 140 uA, Kvco
* 300 MHz/V, N 32, 125 MHz reference).  The filter is the kit cell, so
* the run follows the corner's R and C; at tt it compares with the model
* at the design values.
* Run: the loop starts from a preset control voltage 20 mV above lock
* (+6 MHz) with the reference 50 ps behind fb, and the reference steps
* 0.5 ns later at t_step (after 60 cycles, 0.48 us); the run ends 250
* cycles (2 us) after the step, where the model's response is within
* 1.3 ps of its end and moves 0.02 ps a cycle.
* Figures (edge offset = fb rising edge minus ref rising edge, both at
* vdd/2, paired edge by edge; positive when fb lags):
*   static_offset_ps  settled offset = the mean over the last 20 ref cycles
*   lock_err_ps       largest distance of the offset from that settled value
*                     over the last 20 ref cycles
*   t_settle_5ps_us   time from the first ref edge after the step to the
*                     edge from which on the offset stays within 5 ps of
*                     its settled value
*   t_lock_5ps_us     the same before the step, from t = 0 (pre-step lock)
*   peak_excursion_ps largest distance from the settled value after the
*                     step (the step itself, 500 ps, unless it overshoots
*                     further)
*   overshoot_pct     the largest excursion past the settled value on the
*                     far side, as a share of the step
*   pre_step_err_ps   largest distance from the settled value over the 20
*                     cycles before the step (locked before the step?)
.include benches/behavioural.spice

.param fref=125e6 tref={1/fref} tr_ref=20p
* fb's first rising edge is at 62.5 ps (the VCO starts at 3/4 cycle, the
* divider in state 0); the first ref rising edge is centred 50 ps later
.param td_ref={62.5p + 50p - tr_ref/2} dstep=0.5n nstep=60
* t_step between cycles, when both reference copies are low
.param t_step={td_ref + nstep*tref + 6n} t_stop={t_step + 250*tref}
.param vpreset={vdd/2 + 0.02}

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Ven en 0 {vdd}
Vhold hold 0 0
* bank code 8 (1000): 4.00 GHz at vmid; pump code 6 (0110): 140 uA
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vi3 icp3 0 0
Vi2 icp2 0 {vdd}
Vi1 icp1 0 {vdd}
Vi0 icp0 0 0

* reference: two copies 0.5 ns apart; the step switches between them
Vra ra 0 PULSE(0 {vdd} {td_ref} {tr_ref} {tr_ref} {tref/2 - tr_ref} {tref})
Vrb rb 0 PULSE(0 {vdd} {td_ref + dstep} {tr_ref} {tr_ref} {tref/2 - tr_ref} {tref})
Bref ref 0 V = time < t_step ? V(ra) : V(rb)

Xvco outp outn vctrl b3 b2 b1 b0 en vdd 0 ivco vint olas_vco_bhv kvco=300e6
Xdiv outp outn fb en ibias vdd 0 olas_divider_bhv
Xpfd ref fb up upb dn dnb en vdd 0 olas_pfd_bhv
Xcp up upb dn dnb vctrl c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd 0 olas_cp_bhv
* the filter cell (R vctrl-c1, C1 c1-vss, C2 vctrl-vss)
Xlpf vctrl c1 0 olas_lpf

* vctrl (C2) preset 20 mV above lock (+6 MHz), C1 at its lock value
.ic v(vctrl)={vpreset} v(c1)={vdd/2}
.option method=trap
* max step 5 ps: 50 steps a cycle at 4 GHz
.tran 5p {t_stop} 0 5p
.save v(ref) v(fb) v(vctrl)
.csparam tref={tref} t_stop={t_stop} t_step={t_step} td_ref={td_ref} tr_ref={tr_ref} dstep={dstep} vdd={vdd}
.control
set num_threads=1
run
let vth = vdd/2
* number of complete reference cycles to pair (the last ref edge may have
* no fb edge yet: leave two out)
let nc = floor((t_stop - td_ref)/tref) - 1
let off = vector(nc)
let tk = vector(nc)
let nbad = 0
let k = 1
while k <= nc
  * a failed meas keeps the old value: preset an impossible one (1 s)
  let edge_offset_s = 1
  meas tran edge_offset_s trig v(ref) val=$&vth rise=$&k targ v(fb) val=$&vth rise=$&k
  if abs(edge_offset_s) < tref/2
    let off[k-1] = edge_offset_s*1e12
  else
    * no fb edge within half a period of its ref edge: a slip or a miss
    let off[k-1] = 1e6
    let nbad = nbad + 1
  end
  let tk[k-1] = td_ref + tr_ref/2 + (k-1)*tref
  if tk[k-1] > t_step
    let tk[k-1] = tk[k-1] + dstep
  end
  let k = k + 1
end
* settled value: mean over the last 20 reference cycles
let settled = mean(off[nc-20,nc-1])
let dev = abs(off - settled)
let lock_err_ps = vecmax(dev[nc-20,nc-1])
let static_offset_ps = settled
* index of the first cycle after the step
let ks = 0
while tk[ks] < t_step
  let ks = ks + 1
end
let peak_excursion_ps = vecmax(dev[ks,nc-1])
* settling after the step: the last cycle out of the 5 ps band
let j = nc - 1
while (j >= ks) and (dev[j] <= 5)
  let j = j - 1
end
if j < nc - 1
  let t_settle_5ps_us = (tk[j+1] - tk[ks])*1e6
else
  let t_settle_5ps_us = 1e3
end
* overshoot: past the settled value on the far side of the step (the step
* makes the offset jump down by 500 ps; the far side is above settled)
let overshoot_pct = 100*vecmax(off[ks,nc-1] - settled)/(dstep*1e12)
* pre-step: its own settled value over the 20 cycles before the step
let pre_settled = mean(off[ks-20,ks-1])
let pre_dev = abs(off - pre_settled)
let pre_step_err_ps = vecmax(pre_dev[ks-20,ks-1])
let j = ks - 1
while (j >= 0) and (pre_dev[j] <= 5)
  let j = j - 1
end
let t_lock_5ps_us = tk[j+1]*1e6
let n_unpaired = nbad
echo "lock_err_ps = $&lock_err_ps"
echo "static_offset_ps = $&static_offset_ps"
echo "t_settle_5ps_us = $&t_settle_5ps_us"
echo "peak_excursion_ps = $&peak_excursion_ps"
echo "overshoot_pct = $&overshoot_pct"
echo "pre_step_err_ps = $&pre_step_err_ps"
echo "t_lock_5ps_us = $&t_lock_5ps_us"
echo "n_unpaired = $&n_unpaired"
echo "n_cycles = $&nc"
.endc
.end

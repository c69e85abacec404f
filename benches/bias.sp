* Olas bias bench: en step, then vint_c step, and a supply ramp with en high
* Case 1 (supply vdd): en rises at 50 ns; vint_c rises at 700 ns; en falls at
* 1.3 us (off state: ready low, pins sourcing nothing).
* Case 2 (supply vdr): vdd ramps from 0 over 1 us from 50 ns, en tied to it.
* Each current pin feeds a diode-connected nfet_01v8_lvt, as in its consumer,
* through a 0 V source that measures it.

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 50n 0 51n {vdd} 1300n {vdd} 1301n 0)
Vvc vint_c 0 pwl(0 0 700n 0 701n {vdd})
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Vmiref iref dref 0
Vmivco ivco dvco 0
Vmicml icml dcml 0
Vmibuf ibuf dbuf 0
Xdref dref dref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; pump's diode, ~0.7 V at 20 uA
Xdvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; VCO mirror diode, ~0.7 V at 100 uA
Xdcml dcml dcml 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; CML diode, ~0.7 V at 50 uA
Xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; buffer diode
Cvmid vmid 0 0.5p                                                 ; hold-buffer input and wiring
Cvint vint 0 0.2p                                                 ; VCO's vint driver input

* a 9.6 kOhm res_high_po_1p41 of the filter's kind (architecture, lpf row):
* iref times it is the pump's Icp*R per unit code, to follow vdd only (DR-1)
Vrf rf 0 1
Xrf rf 0 0 sky130_fd_pr__res_high_po_1p41 l=40.48

Vdr vdr 0 pwl(0 0 50n 0 1050n {vdd})
Xb2 vdr ready2 ivco2 icml2 ibuf2 iref2 vmid2 vint2 vdr 0 0 olas_bias
Vm2iref iref2 dref2 0
Vm2ivco ivco2 dvco2 0
Xdref2 dref2 dref2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdvco2 dvco2 dvco2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xdcml2 icml2 icml2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xdbuf2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.option method=trap
.tran 0.2n 1.6u

.control
set num_threads=1
run
* en to ready (ready crosses vdd/2)
meas tran t_rdy when v(ready)=0.9 rise=1
let ready_ns = (t_rdy - 50e-9)*1e9
* final values at 650 ns, class-B vint there, class-C vint at 1 us
meas tran iref_f find i(vmiref) at=650n
meas tran ivco_f find i(vmivco) at=650n
meas tran icml_f find i(vmicml) at=650n
meas tran ibuf_f find i(vmibuf) at=650n
meas tran idd_f find i(vdd) at=650n
meas tran vdd_f find v(vdd) at=650n
meas tran vmid_f find v(vmid) at=650n
meas tran vintb_f find v(vint) at=650n
meas tran vintc_f find v(vint) at=1000n
meas tran vmr_f find v(xb.vmr) at=650n
meas tran vtap_f find v(xb.vtap) at=650n
meas tran idd_off find i(vdd) at=40n
meas tran iout_off find i(vmivco) at=1590n
meas tran t_rdy_off when v(ready)=0.9 fall=1
meas tran irf find i(vrf) at=650n
let iref_ua = iref_f*1e6
let ivco_ua = ivco_f*1e6
let icml_ua = icml_f*1e6
let ibuf_ua = ibuf_f*1e6
let vmid_v = vmid_f
let vint_b_v = vintb_f
let vint_c_v = vintc_f
let tap_ratio = vtap_f/vmr_f
let bias_mw = vdd_f*(-idd_f - iref_f - ivco_f - icml_f - ibuf_f)*1e3
let off_ua = -idd_off*1e6
let ivco_off_ua = iout_off*1e6
let ready_off_ns = (t_rdy_off - 1300e-9)*1e9
let iref_rf_v = iref_f/(-irf)
* settle: last time before 650 ns that iref or ivco is more than 2 % off
let t = time
let e1 = abs(i(vmiref)/iref_f - 1)
let e2 = abs(i(vmivco)/ivco_f - 1)
let e5 = abs(v(vmid)/vmid_f - 1)
let tvm = 0
let n = length(t)
let k = 0
let tset = 0
while k < n
  if t[k] > 650e-9
    break
  end
  if e1[k] > 0.02
    let tset = t[k]
  end
  if e2[k] > 0.02
    let tset = t[k]
  end
  if e5[k] > 0.01
    let tvm = t[k]
  end
  let k = k + 1
end
let settle_ns = (tset - 50e-9)*1e9
* vmid within 1 % of final
let vmid_settle_ns = (tvm - 50e-9)*1e9
* supply ramp: ready and settling after the ramp's end (1050 ns)
meas tran t_rdy2 when v(ready2)=0.9 rise=1
meas tran iref2_f find i(vm2iref) at=1590n
meas tran ivco2_f find i(vm2ivco) at=1590n
meas tran vdr_f find v(vdr) at=1590n
let e3 = abs(i(vm2iref)/iref2_f - 1)
let e4 = abs(i(vm2ivco)/ivco2_f - 1)
let k = 0
let tset2 = 0
while k < n
  if e3[k] > 0.02
    let tset2 = t[k]
  end
  if e4[k] > 0.02
    let tset2 = t[k]
  end
  let k = k + 1
end
* ready during the ramp follows the present supply (V/R currents follow vdd):
* ramp_ready_vdd is the supply's fraction of its final value at the ready edge
meas tran vdr_rdy find v(vdr) at=t_rdy2
let ramp_ready_vdd = vdr_rdy/vdr_f
let ramp_ready_ns = (t_rdy2 - 1050e-9)*1e9
let ramp_settle_ns = (tset2 - 1050e-9)*1e9
print ready_ns settle_ns iref_ua ivco_ua icml_ua ibuf_ua vmid_v vint_b_v vint_c_v bias_mw
print vmid_settle_ns iref_rf_v tap_ratio off_ua ivco_off_ua ready_off_ns ramp_ready_vdd ramp_ready_ns ramp_settle_ns
.endc
.end

* olas_bias: enable, supply ramps, Icp.R

* ---- A: en step on a steady supply ------------------------------------------
* en rises at 50 ns, vint_c at 700 ns, en falls at 1.3 us. Each current pin
* feeds a diode like its consumer's, through a 0 V probe.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 50n 0 51n {vdd} 1300n {vdd} 1301n 0)
Vvc vint_c 0 pwl(0 0 700n 0 701n {vdd})
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Vmiref iref dref 0
Vmivco ivco dvco 0
Vmicml icml dcml 0
Vmibuf ibuf dbuf 0
Xdref dref dref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58           ; pump's reference diode
Xdvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; VCO mirror diode
Xdcml dcml dcml 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58      ; divider's tail diode
Xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; buffer's tail diode
Cvmid vmid 0 0.5p
Cvint vint 0 0.2p

* filter resistor: Icp.R at the default code is 7 x iref x R
Vrf rf 0 1
Xrf rf 0 0 olas_lpf

* ---- B, C: supply ramps from 0 with en tied to the supply --------------------
* B rises in 1 us, C in 20 us, both from 50 ns.
Vdb vdb 0 pwl(0 0 50n 0 1050n {vdd})
Xbb vdb readyb ivcob icmlb ibufb irefb vmidb vintb vdb 0 0 olas_bias
Vmbiref irefb drefb 0
Vmbivco ivcob dvcob 0
Vmbicml icmlb dcmlb 0
Xdrefb drefb drefb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdvcob dvcob dvcob 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xdcmlb dcmlb dcmlb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdbufb ibufb ibufb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vdc vdc 0 pwl(0 0 50n 0 20050n {vdd})
Xbc vdc readyc ivcoc icmlc ibufc irefc vmidc vintc vdc 0 0 olas_bias
Vmciref irefc drefc 0
Vmcivco ivcoc dvcoc 0
Vmcicml icmlc dcmlc 0
Xdrefc drefc drefc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdvcoc dvcoc dvcoc 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xdcmlc dcmlc dcmlc 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdbufc ibufc ibufc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
.tran 0.5n 26u 0 2n

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* ---- A: en to ready, final values, settling ---------------------------------
meas tran t_rdy when v(ready)=half rise=1
meas tran iref_f find i(vmiref) at=650n
meas tran ivco_f find i(vmivco) at=650n
meas tran icml_f find i(vmicml) at=650n
meas tran ibuf_f find i(vmibuf) at=650n
meas tran idd_f find i(vdd) at=650n
meas tran vmid_f find v(vmid) at=650n
meas tran vintb_f find v(vint) at=650n
meas tran vintc_f find v(vint) at=1000n
meas tran vmr_f find v(xb.vmr) at=650n
meas tran vtap_f find v(xb.vtap) at=650n
meas tran idd_off find i(vdd) at=40n
meas tran iout_off find i(vmivco) at=1590n
meas tran t_rdy_off when v(ready)=half fall=1
meas tran irf find i(vrf) at=650n

* last time before 650 ns that a current is more than 2 % off (vmid 1 %)
let ix = vector(length(time))
let win = time lt 650n
let bad = win*((abs(i(vmiref)/iref_f - 1) gt 0.02) + (abs(i(vmivco)/ivco_f - 1) gt 0.02) + (abs(i(vmicml)/icml_f - 1) gt 0.02) + (abs(i(vmibuf)/ibuf_f - 1) gt 0.02))
let tset = time[vecmax((bad gt 0)*ix)]
let badm = win*(abs(v(vmid)/vmid_f - 1) gt 0.01)
let tvm = time[vecmax((badm gt 0)*ix)]

let ready_ns = (t_rdy - 50n)*1e9
let settle_ns = (tset - 50n)*1e9
let ready_margin_ns = ready_ns - settle_ns
let iref_ua = iref_f*1e6
let ivco_ua = ivco_f*1e6
let icml_ua = icml_f*1e6
let ibuf_ua = ibuf_f*1e6
let vmid_v = vmid_f
let vint_b_v = vintb_f
let vint_c_v = vintc_f
let tap_ratio = vtap_f/vmr_f
let bias_mw = v(vdd)[0]*(-idd_f - iref_f - ivco_f - icml_f - ibuf_f)*1e3
let off_ua = -idd_off*1e6
let ivco_off_ua = iout_off*1e6
let ready_off_ns = (t_rdy_off - 1300n)*1e9
let vmid_settle_ns = (tvm - 50n)*1e9
let r_lpf_kohm = -1/irf/1e3
let icp_r_v = 7*iref_f*(-1/irf)

* ---- B: 1 us ramp ------------------------------------------------------------
meas tran tb_rdy when v(readyb)=half rise=1
meas tran irefb_f find i(vmbiref) at=25.9u
meas tran ivcob_f find i(vmbivco) at=25.9u
meas tran icmlb_f find i(vmbicml) at=25.9u
meas tran vdb_rdy find v(vdb) at=tb_rdy
let badb = (abs(i(vmbiref)/irefb_f - 1) gt 0.02) + (abs(i(vmbivco)/ivcob_f - 1) gt 0.02) + (abs(i(vmbicml)/icmlb_f - 1) gt 0.02)
let tsetb = time[vecmax((badb gt 0)*ix)]
let ramp1_ready_ns = (tb_rdy - 1050n)*1e9
let ramp1_settle_ns = (tsetb - 1050n)*1e9
let ramp1_margin_ns = ramp1_ready_ns - ramp1_settle_ns
let ramp1_ready_vdd = vdb_rdy/v(vdd)[0]

* ---- C: 20 us ramp -----------------------------------------------------------
meas tran tc_rdy when v(readyc)=half rise=1
meas tran irefc_f find i(vmciref) at=25.9u
meas tran ivcoc_f find i(vmcivco) at=25.9u
meas tran icmlc_f find i(vmcicml) at=25.9u
meas tran vdc_rdy find v(vdc) at=tc_rdy
let badc = (abs(i(vmciref)/irefc_f - 1) gt 0.02) + (abs(i(vmcivco)/ivcoc_f - 1) gt 0.02) + (abs(i(vmcicml)/icmlc_f - 1) gt 0.02)
let tsetc = time[vecmax((badc gt 0)*ix)]
let ramp20_ready_ns = (tc_rdy - 20050n)*1e9
let ramp20_settle_ns = (tsetc - 20050n)*1e9
let ramp20_margin_ns = ramp20_ready_ns - ramp20_settle_ns
let ramp20_ready_vdd = vdc_rdy/v(vdd)[0]

print ready_ns settle_ns ready_margin_ns iref_ua ivco_ua icml_ua ibuf_ua vmid_v vint_b_v vint_c_v bias_mw
print vmid_settle_ns tap_ratio off_ua ivco_off_ua ready_off_ns r_lpf_kohm icp_r_v
print ramp1_ready_ns ramp1_settle_ns ramp1_margin_ns ramp1_ready_vdd
print ramp20_ready_ns ramp20_settle_ns ramp20_margin_ns ramp20_ready_vdd
.endc
.end

* olas_pfd and olas_cp at code 6 with aligned edges, out held at 0.4 V, vmid and vdd - 0.4 V

.param per=8.3333n dref=2n dfb=2.05n

* reference through the logic's mux cell, fb from the divider's last TSPC
* stage, which also clocks a logic flop; both through a route estimate.
* Each path has its own bias, and its PFD and pump their own supply.
.subckt edge_rig rs fs out enp vddk vddi vdd vss
Xbias vddi rdy iv ic ib ir vm vi vddi vss vss olas_bias
Xlv iv iv vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xlc ic ic vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmx rs vss vss vss vss vddk vddk ref sky130_fd_sc_hd__mux2_1
Xbf fs vss vss vddk vddk fck sky130_fd_sc_hd__buf_2
Xts fck fq fb vddk vss olas_tspc_div2
Xlg fb vddk vddk vss vss vddk vddk lq sky130_fd_sc_hd__dfrtp_1
Cw_ref ref vss 20f
Cw_fb fb vss 20f
Xpfd ref fb up upb dn dnb enp vdd vss olas_pfd
Xcp up upb dn dnb out c1 vm vss vss vdd vdd vss vdd ir vdd vss olas_cp
Vc1 c1 vss {vdd/2}
.ends edge_rig

Vddi vddi 0 {vdd}
Vddk vddk 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vrs rs 0 pulse(0 {vdd} {dref} 100p 100p {per/2-100p} {per})
* the PFD leaves reset at 1 ns, so its flops start from a defined state
Venp enp 0 pwl(0 0 1n 0 1.05n {vdd})
Vfs fs 0 pulse(0 {vdd} {dfb} 100p 100p {per/4-100p} {per/2})
X0 rs fs out0 enp vddk vddi vdd0 0 edge_rig
X1 rs fs out1 enp vddk vddi vdd1 0 edge_rig
X2 rs fs out2 enp vddk vddi vdd2 0 edge_rig
* the TSPC stage starts with q high, so fb rises on the odd clock edges
.ic v(x0.fq)=1.7 v(x0.fb)=0 v(x1.fq)=1.7 v(x1.fb)=0 v(x2.fq)=1.7 v(x2.fb)=0
Vout0 out0 0 0.4
Vout1 out1 0 {vdd/2}
Vout2 out2 0 {vdd-0.4}

.option method=trap
.control
set num_threads=1
tran 20p 45n 0 10p
let vm = v(vdd1)[0]/2
* t_on on the rails the pump's output follows (upb low, dn high), edge
* delay d0 = fb minus ref at the PFD pins (the fb edge nearest the 4th
* reference edge), net charge into out over the 3rd to 5th reference
* cycles, PFD and pump power at vmid
meas tran qa integ i(vout0) from=18.667n to=43.667n
meas tran qb integ i(vout1) from=18.667n to=43.667n
meas tran qc integ i(vout2) from=18.667n to=43.667n
meas tran idd avg i(vdd1) from=18.667n to=43.667n
set j = 0
foreach a x0 x1 x2
  meas tran tra when v({$a}.ref)=vm rise=4
  let t = tra - 4n
  meas tran tfa when v({$a}.fb)=vm rise=1 td=$&t
  meas tran tub_f when v({$a}.upb)=vm fall=1 td=$&t
  meas tran td_r when v({$a}.dn)=vm rise=1 td=$&t
  let t = tub_f
  meas tran tub_r when v({$a}.upb)=vm rise=1 td=$&t
  let t = td_r
  meas tran td_f when v({$a}.dn)=vm fall=1 td=$&t
  let t = (tub_r - tub_f)*1e9
  set tonu_$j = "$&t"
  let t = (td_f - td_r)*1e9
  set tond_$j = "$&t"
  let t = (tfa - tra)*1e12
  set d0_$j = "$&t"
  let t = $j + 1
  set j = "$&t"
end
let ton_up_lo_ns = $tonu_0
let ton_dn_lo_ns = $tond_0
let ton_up_mid_ns = $tonu_1
let ton_dn_mid_ns = $tond_1
let ton_up_hi_ns = $tonu_2
let ton_dn_hi_ns = $tond_2
let d0_lo_ps = $d0_0
let d0_mid_ps = $d0_1
let d0_hi_ps = $d0_2
let qnet_lo_fc = qa/3*1e15
let qnet_mid_fc = qb/3*1e15
let qnet_hi_fc = qc/3*1e15
let pfdcp_power_mw = -idd*v(vdd1)[0]*1e3
print ton_up_lo_ns ton_dn_lo_ns ton_up_mid_ns ton_dn_mid_ns ton_up_hi_ns ton_dn_hi_ns
print d0_lo_ps d0_mid_ps d0_hi_ps qnet_lo_fc qnet_mid_fc qnet_hi_fc pfdcp_power_mw
.endc
.end

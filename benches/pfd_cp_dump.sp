* olas_cp at code 15: one-sided pulses of 2 and 4 ns, out at 0.4 V and vdd - 0.4 V

* up alone for 2, 2, 4, 4 ns in cycles 1-4, dn alone the same in cycles 5-8.
* Rails from kit inverters; upb falls and dn rises 30 ps before up and dnb
* move, make before break as the PFD's splitters do.
.param per=8.3333n
Vpu pu 0 pwl(0 {vdd} 10.0n {vdd} 10.05n 0 12.0n 0 12.05n {vdd} 18.33n {vdd} 18.38n 0 20.33n 0 20.38n {vdd} 26.67n {vdd} 26.72n 0 30.67n 0 30.72n {vdd} 35.0n {vdd} 35.05n 0 39.0n 0 39.05n {vdd})
Vpub pub 0 pwl(0 0 9.97n 0 10.02n {vdd} 12.03n {vdd} 12.08n 0 18.30n 0 18.35n {vdd} 20.36n {vdd} 20.41n 0 26.64n 0 26.69n {vdd} 30.70n {vdd} 30.75n 0 34.97n 0 35.02n {vdd} 39.03n {vdd} 39.08n 0)
Vpd pd 0 pwl(0 {vdd} 43.30n {vdd} 43.35n 0 45.36n 0 45.41n {vdd} 51.63n {vdd} 51.68n 0 53.69n 0 53.74n {vdd} 59.97n {vdd} 60.02n 0 64.03n 0 64.08n {vdd} 68.30n {vdd} 68.35n 0 72.36n 0 72.41n {vdd})
Vpdb pdb 0 pwl(0 0 43.33n 0 43.38n {vdd} 45.33n {vdd} 45.38n 0 51.66n 0 51.71n {vdd} 53.66n {vdd} 53.71n 0 60.0n 0 60.05n {vdd} 64.0n {vdd} 64.05n 0 68.33n 0 68.38n {vdd} 72.33n {vdd} 72.38n 0)

.subckt dump_rig pu pub pd pdb out vddi vdd vss
Xbias vddi rdy iv ic ib ir vm vi vddi vss vss olas_bias
Xlv iv iv vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xlc ic ic vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xiu pu vss vss vdd vdd up sky130_fd_sc_hd__inv_2
Xiub pub vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
Xid pd vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
Xidb pdb vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
Xcp up upb dn dnb out c1 vm vss vdd vdd vdd vdd vdd ir vdd vss olas_cp
Vc1 c1 vss {vdd/2}
.ends dump_rig

Vddi vddi 0 {vdd}
Vddd vddd 0 {vdd}
Xlo pu pub pd pdb outlo vddi vddd 0 dump_rig
Xhi pu pub pd pdb outhi vddi vddd 0 dump_rig
Voutlo outlo 0 0.4
Vouthi outhi 0 {vdd-0.4}

.option method=trap
.control
set num_threads=1
tran 20p 76n 0 10p
* charge a cycle for 2 and 4 ns pulses (2nd and 3rd-4th cycle of each side);
* Q(t) = I t + Qs, so each pulse leaves Qs = 2 Q(2) - Q(4) beside I t
set j = 0
foreach o lo hi
  meas tran qu2 integ i(vout{$o}) from=16.667n to=25n
  meas tran qu4 integ i(vout{$o}) from=25n to=41.667n
  meas tran qd2 integ i(vout{$o}) from=50n to=58.333n
  meas tran qd4 integ i(vout{$o}) from=58.333n to=75n
  let t = (2*qu2 - qu4/2)*1e15
  set qsu_$j = "$&t"
  let t = (2*qd2 - qd4/2)*1e15
  set qsd_$j = "$&t"
  let t = (qu4/2 - qu2)/2n*1e6
  set ipu_$j = "$&t"
  let t = (qd2 - qd4/2)/2n*1e6
  set ipd_$j = "$&t"
  let t = vecmax(abs(v(x{$o}.xcp.dump) - v(out{$o})))*1e3
  set de_$j = "$&t"
  let t = $j + 1
  set j = "$&t"
end
let icp15_up_lo_ua = $ipu_0
let icp15_dn_lo_ua = $ipd_0
let icp15_up_hi_ua = $ipu_1
let icp15_dn_hi_ua = $ipd_1
let qfix15_up_lo_fc = $qsu_0
let qfix15_dn_lo_fc = $qsd_0
let qfix15_up_hi_fc = $qsu_1
let qfix15_dn_hi_fc = $qsd_1
let dump15_lo_mv = $de_0
let dump15_hi_mv = $de_1
print icp15_up_lo_ua icp15_dn_lo_ua icp15_up_hi_ua icp15_dn_hi_ua
print qfix15_up_lo_fc qfix15_dn_lo_fc qfix15_up_hi_fc qfix15_dn_hi_fc dump15_lo_mv dump15_hi_mv
.endc
.end

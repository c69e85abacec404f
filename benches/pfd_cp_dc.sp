* olas_cp at DC: currents and mismatch over out, leakage, Icp per code, hold

Vddi vddi 0 {vdd}
Xb vddi rdy iv ic ib ir vm vi vddi 0 0 olas_bias
Xlv iv iv 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ VCO, divider and buffer diodes
Xlc ic ic 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlb ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch rails as levels, code 6
Vdd vdd 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vb3 b3 0 0
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 0
Xcp up upb dn dnb out c1 vm hold b3 b2 b1 b0 en ir vdd 0 olas_cp
Vout out 0 {vdd/2}
Vc1 c1 0 {vdd/2}

* filter resistor alone
Vr rr 0 1
Xlpf rr 0 0 olas_lpf

.control
set num_threads=1
op
let t = v(vdd)
set vd = "$&t"
let t = v(vdd)/2
set vm = "$&t"
let t = v(vdd) - 0.4
set vh = "$&t"
let t = -1/i(vr)
set rlpf = "$&t"
let t = v(ir)
set vir = "$&t"

* ---- UP, DN, IDLE AND OFF AT OUT = 0.4 V, VMID, VDD - 0.4 V ----------------------
set j = 0
foreach lv 0.4 $vm $vh
  alter vout = $lv
  alter vc1 = $lv
  alter vup = $vd
  alter vupb = 0
  op
  let t = i(vout)*1e6
  set iu_$j = "$&t"
  alter vup = 0
  alter vupb = $vd
  alter vdn = $vd
  alter vdnb = 0
  op
  let t = -i(vout)*1e6
  set id_$j = "$&t"
  alter vdn = 0
  alter vdnb = $vd
  op
  let t = (abs(i(vout)) + abs(i(vc1)))*1e9
  set li_$j = "$&t"
  let t = abs(v(xcp.dump) - v(out))*1e3
  set dm_$j = "$&t"
  alter ven = 0
  op
  let t = (abs(i(vout)) + abs(i(vc1)))*1e9
  set lo_$j = "$&t"
  alter ven = $vd
  let t = $j + 1
  set j = "$&t"
end
alter vout = $vm
alter vc1 = $vm

* ---- ICP PER CODE AT VMID, MEAN OF UP AND DN ------------------------------------
set icl = ""
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t = (floor($k/8) - 2*floor($k/16))*$vd
  alter vb3 = $&t
  let t = (floor($k/4) - 2*floor($k/8))*$vd
  alter vb2 = $&t
  let t = (floor($k/2) - 2*floor($k/4))*$vd
  alter vb1 = $&t
  let t = ($k - 2*floor($k/2))*$vd
  alter vb0 = $&t
  alter vup = $vd
  alter vupb = 0
  op
  let t = i(vout)
  set iuk = "$&t"
  alter vup = 0
  alter vupb = $vd
  alter vdn = $vd
  alter vdnb = 0
  op
  let t = ($iuk - i(vout))/2*1e6
  set icl = "$icl $&t"
  alter vdn = 0
  alter vdnb = $vd
end

* ---- CODE 15, ONE SIDE ON FOR GOOD: THE DUMP AMPLIFIER CARRIES 320 UA -----------
set j = 0
foreach lv 0.4 $vh
  alter vout = $lv
  alter vc1 = $lv
  alter vup = $vd
  alter vupb = 0
  op
  let t = (v(xcp.dump) - v(out))*1e3
  set dcu_$j = "$&t"
  alter vup = 0
  alter vupb = $vd
  alter vdn = $vd
  alter vdnb = 0
  op
  let t = (v(xcp.dump) - v(out))*1e3
  set dcd_$j = "$&t"
  alter vdn = 0
  alter vdnb = $vd
  let t = $j + 1
  set j = "$&t"
end
alter vout = $vm
alter vc1 = $vm
alter vb3 = 0
alter vb2 = $vd
alter vb1 = $vd
alter vb0 = 0

* ---- SUPPLY CURRENT AT VMID, IDLE AND WITH EN = 0 --------------------------------
op
let t = -i(vdd)*1e6
set idd_on = "$&t"
alter ven = 0
op
let t = -i(vdd)*1e6
set idd_off = "$&t"
alter ven = $vd

* ---- HOLD: PUMP STOPPED, DRIVER RESISTANCE AT OUT AND C1 (+-10 MV) ----------------
alter vhold = $vd
op
let t = i(vout)
set ih0 = "$&t"
alter vup = $vd
alter vupb = 0
op
let t = abs(i(vout) - $ih0)*1e9
set hold_pump = "$&t"
alter vup = 0
alter vupb = $vd
let t = $vm + 0.01
alter vout = $&t
op
let t = i(vout)
set rp = "$&t"
let t = $vm - 0.01
alter vout = $&t
op
let t = 0.02/abs(i(vout) - $rp)
set rout_out = "$&t"
alter vout = $vm
let t = $vm + 0.01
alter vc1 = $&t
op
let t = i(vc1)
set rp = "$&t"
let t = $vm - 0.01
alter vc1 = $&t
op
let t = 0.02/abs(i(vc1) - $rp)
set rout_c1 = "$&t"

* ---- FIGURES ------------------------------------------------------------------
let icp_up_lo_ua = $iu_0
let icp_dn_lo_ua = $id_0
let icp_up_mid_ua = $iu_1
let icp_dn_mid_ua = $id_1
let icp_up_hi_ua = $iu_2
let icp_dn_hi_ua = $id_2
let dm = vector(3)
let dm[0] = $dm_0
let dm[1] = $dm_1
let dm[2] = $dm_2
let dump_idle_mv = vecmax(dm)
let lk = vector(3)
let lk[0] = $li_0
let lk[1] = $li_1
let lk[2] = $li_2
let leak_idle_na = vecmax(lk)
let lk[0] = $lo_0
let lk[1] = $lo_1
let lk[2] = $lo_2
let leak_off_na = vecmax(lk)
let r_lpf_kohm = $rlpf/1e3
let hr = vector(2)
let hr[0] = $rout_out
let hr[1] = $rout_c1
let hold_rout_ohm = vecmax(hr)
let hold_pump_na = $hold_pump
let iref_pin_v = $vir
let idd_idle_ua = $idd_on
let idd_off_ua = $idd_off
print icp_up_lo_ua icp_dn_lo_ua icp_up_mid_ua icp_dn_mid_ua icp_up_hi_ua icp_dn_hi_ua
let dump15_dc_up_lo_mv = $dcu_0
let dump15_dc_dn_lo_mv = $dcd_0
let dump15_dc_up_hi_mv = $dcu_1
let dump15_dc_dn_hi_mv = $dcd_1
print dump15_dc_up_lo_mv dump15_dc_dn_lo_mv dump15_dc_up_hi_mv dump15_dc_dn_hi_mv
print dump_idle_mv leak_idle_na leak_off_na r_lpf_kohm hold_rout_ohm hold_pump_na iref_pin_v
print idd_idle_ua idd_off_ua
compose icv values $icl
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t = icv[$k]
  echo icp_code{$k}_ua = $&t
end
.endc
.end

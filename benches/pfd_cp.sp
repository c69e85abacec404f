* pfd_cp: PFD, charge pump and loop filter of Olas at one corner
* (architecture, "Blocks and ports"; DR-1, DR-8, DR-10).  Ideal 20 uA into
* iref and an ideal vmid = vdd/2, as the bias will give them.  Four sections
* share one netlist, each on its own supply so its power can be read apart:
*  A  PFD driving the pump, ref and fb aligned at 120 MHz, out held at vmid:
*     reset pulse t_on, up/upb skew, net charge a cycle, PFD + pump power
*  B  pump alone, switch rails driven as levels, out held at 0.4 V, vmid and
*     vdd - 0.4 V: up and dn currents, mismatch, leakage, hold's resistance
*  C  pump + real filter, vctrl and c1 from 0 V, hold rises at 110 ns:
*     time until both are within 5 mV of vmid
*  R  the filter resistor alone: R and Icp.R
* Prints name = number.

vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddi vddi 0 {vdd}
vmid vmid 0 {vdd/2}

* ---- A: PFD + pump ---------------------------------------------------------
vrefa refa 0 pulse(0 {vdd} 2n 30p 30p 4.1367n 8.3333n)
vfba  fba  0 pulse(0 {vdd} 2n 30p 30p 4.1367n 8.3333n)
vena  ena  0 {vdd}
irefa vddi irefa 20u
Xpfd refa fba upa upba dna dnba ena vdda 0 olas_pfd
Xcpa upa upba dna dnba outa c1a vmid 0 0 vdda vdda 0 ena irefa vdda 0 olas_cp   $ code 6
vouta outa 0 {vdd/2}
vc1a  c1a  0 {vdd/2}

* ---- B: pump alone, levels on the switch rails --------------------------
vbup   bup   0 0
vbupb  bupb  0 {vdd}
vbdn   bdn   0 0
vbdnb  bdnb  0 {vdd}
vben   ben   0 {vdd}
vbhold bhold 0 0
irefb  vddi irefb 20u
Xcpb bup bupb bdn bdnb outb c1b vmid bhold 0 vddb vddb 0 ben irefb vddb 0 olas_cp   $ code 6
voutb outb 0 {vdd/2}
vc1b  c1b  0 {vdd/2}

* ---- C: hold precharge of the real filter ---------------------------------
vholdc holdc 0 pwl(0 0 110n 0 110.1n {vdd})
irefc  vddi irefc 20u
Xcpc 0 vddc 0 vddc vctrlc c1c vmid holdc 0 vddc vddc 0 0 irefc vddc 0 olas_cp   $ en = 0, as at start-up
Xlpfc vctrlc c1c 0 olas_lpf
.ic v(vctrlc)=0 v(c1c)=0

* ---- R: filter resistor --------------------------------------------------
vr rr 0 1
Xlpfr rr 0 0 olas_lpf

.option method=trap
.control
set num_threads=1
* ---- DC: pump currents at 0.4 V, vmid, vdd - 0.4 V ----------------------
op
let t = v(vddb)
set vdd0 = "$&t"
let t = v(vddb)/2
set vmd = "$&t"
let t = v(vddb) - 0.4
set vhi = "$&t"
let t = -1/i(vr)
set rlpf = "$&t"
let t = v(irefb)
set virefb = "$&t"

* up alone, dn alone, then idle (leakage), at the three levels of out
alter voutb = 0.4
alter vc1b = 0.4
alter vbup = $vdd0
alter vbupb = 0
op
let t = i(voutb)*1e6
set iu_lo = "$&t"
alter vbup = 0
alter vbupb = $vdd0
alter vbdn = $vdd0
alter vbdnb = 0
op
let t = -i(voutb)*1e6
set id_lo = "$&t"
alter vbdn = 0
alter vbdnb = $vdd0
op
let t = abs(i(voutb)) + abs(i(vc1b))
set li_lo = "$&t"
alter vben = 0
op
let t = abs(i(voutb)) + abs(i(vc1b))
set lo_lo = "$&t"
alter vben = $vdd0

alter voutb = $vmd
alter vc1b = $vmd
alter vbup = $vdd0
alter vbupb = 0
op
let t = i(voutb)*1e6
set iu_md = "$&t"
alter vbup = 0
alter vbupb = $vdd0
alter vbdn = $vdd0
alter vbdnb = 0
op
let t = -i(voutb)*1e6
set id_md = "$&t"
alter vbdn = 0
alter vbdnb = $vdd0
op
let t = abs(i(voutb)) + abs(i(vc1b))
set li_md = "$&t"
alter vben = 0
op
let t = abs(i(voutb)) + abs(i(vc1b))
set lo_md = "$&t"
alter vben = $vdd0

alter voutb = $vhi
alter vc1b = $vhi
alter vbup = $vdd0
alter vbupb = 0
op
let t = i(voutb)*1e6
set iu_hi = "$&t"
alter vbup = 0
alter vbupb = $vdd0
alter vbdn = $vdd0
alter vbdnb = 0
op
let t = -i(voutb)*1e6
set id_hi = "$&t"
alter vbdn = 0
alter vbdnb = $vdd0
op
let t = abs(i(voutb)) + abs(i(vc1b))
set li_hi = "$&t"
alter vben = 0
op
let t = abs(i(voutb)) + abs(i(vc1b))
set lo_hi = "$&t"
alter vben = $vdd0

* hold = 1: the pump's output is stopped (out current with up on minus up
* off, out at vmid), and the driver's resistance at out and at c1 (+-10 mV)
alter vbhold = $vdd0
alter voutb = $vmd
alter vc1b = $vmd
op
let t = i(voutb)
set ih0 = "$&t"
alter vbup = $vdd0
alter vbupb = 0
op
let t = abs(i(voutb) - $ih0)
set hold_pump = "$&t"
alter vbup = 0
alter vbupb = $vdd0
let t = $vmd + 0.01
alter voutb = $&t
op
let t = i(voutb)
set ro_p = "$&t"
let t = $vmd - 0.01
alter voutb = $&t
op
let t = 0.02/abs(i(voutb) - $ro_p)
set rout_out = "$&t"
alter voutb = $vmd
let t = $vmd + 0.01
alter vc1b = $&t
op
let t = i(vc1b)
set ro_p = "$&t"
let t = $vmd - 0.01
alter vc1b = $&t
op
let t = 0.02/abs(i(vc1b) - $ro_p)
set rout_c1 = "$&t"

* ---- transient: A (PFD + pump) and C (hold precharge) -------------------
tran 20p 100n 0 20p
* reset pulse width: up and dn of the 6th aligned edge (about 44 ns)
meas tran tu_r when v(upa)=$vmd rise=6
meas tran tu_f when v(upa)=$vmd fall=6
meas tran tub_f when v(upba)=$vmd fall=6
meas tran tub_r when v(upba)=$vmd rise=6
meas tran td_r when v(dna)=$vmd rise=6
meas tran td_f when v(dna)=$vmd fall=6
meas tran tdb_f when v(dnba)=$vmd fall=6
meas tran tdb_r when v(dnba)=$vmd rise=6
* net charge into out over cycles 4..11 (27 ns to 93.67 ns), 8 cycles
meas tran qnet integ i(vouta) from=27n to=93.6667n
* PFD + pump supply current over the same cycles
meas tran idda avg i(vdda) from=27n to=93.6667n
* the pump's current follows upb (its pfet to out) and dn (its nfet to out):
* t_on is read on those two; up and dnb are the dump rails, skewed on purpose
* (make before break, notes: cp-charge-sharing)
let ton_up = tub_r - tub_f
let ton_dn = td_f - td_r
let sk1 = abs(tub_f - td_r)
let sk2 = abs(tub_r - td_f)
let skew = sk1
if sk2 gt skew
  let skew = sk2
end
let rk1 = abs(tu_r - tub_f)
let rk2 = abs(tu_f - tub_r)
let rk3 = abs(td_r - tdb_f)
let rk4 = abs(td_f - tdb_r)
let rskew = rk1
if rk2 gt rskew
  let rskew = rk2
end
if rk3 gt rskew
  let rskew = rk3
end
if rk4 gt rskew
  let rskew = rk4
end
let ton = ton_up
if ton_dn gt ton
  let ton = ton_dn
end
let tonmin = ton_up
if ton_dn lt tonmin
  let tonmin = ton_dn
end
let t = rskew*1e12
set rskew_ps = "$&t"
let t = ton*1e9
set ton_ns = "$&t"
let t = tonmin*1e9
set tonmin_ns = "$&t"
let t = skew*1e12
set skew_ps = "$&t"
let t = qnet/8
set qcyc = "$&t"
let t = -idda*$vdd0*1e3
set pwr = "$&t"
* hold precharge (section C) with the PFD's clocks stopped
alter @vrefa[pulse] = [ 0 0 2n 30p 30p 4n 8.3333n ]
alter @vfba[pulse] = [ 0 0 2n 30p 30p 4n 8.3333n ]
tran 0.2n 450n 0 0.2n
* hold settling: last time either node is more than 5 mV from vmid
let ev = abs(v(vctrlc) - $vmd)
let ec = abs(v(c1c) - $vmd)
let bad = (ev gt 0.005) + (ec gt 0.005)
let ix = vector(length(time))
let lastbad = vecmax((bad gt 0) * ix)
let t = time[lastbad]
set tlast = "$&t"
let evend = ev[length(time)-1]
let ecend = ec[length(time)-1]

* ---- figures -------------------------------------------------------------
let iu_lo = $iu_lo
let iu_md = $iu_md
let iu_hi = $iu_hi
let id_lo = $id_lo
let id_md = $id_md
let id_hi = $id_hi
let m_lo = 200*abs(iu_lo - id_lo)/(iu_lo + id_lo)
let m_md = 200*abs(iu_md - id_md)/(iu_md + id_md)
let m_hi = 200*abs(iu_hi - id_hi)/(iu_hi + id_hi)
let mism = m_lo
if m_md gt mism
  let mism = m_md
end
if m_hi gt mism
  let mism = m_hi
end
let leak_idle = $li_lo
if $li_md gt leak_idle
  let leak_idle = $li_md
end
if $li_hi gt leak_idle
  let leak_idle = $li_hi
end
let leak_off = $lo_lo
if $lo_md gt leak_off
  let leak_off = $lo_md
end
if $lo_hi gt leak_off
  let leak_off = $lo_hi
end
let rout = $rout_out
if $rout_c1 gt rout
  let rout = $rout_c1
end
let icp_md = (iu_md + id_md)/2
let ton = $ton_ns*1e-9
let pfd_ton_ns = $ton_ns
let pfd_ton_min_ns = $tonmin_ns
let pfd_skew_ps = $skew_ps
let mismatch_pct = mism
let static_offset_ps = mism/100*ton*1e12
let offset_charge_ps = $qcyc/(icp_md*1e-6)*1e12
let pfdcp_power_mw = $pwr
let hold_settle_ns = ($tlast - 110e-9)*1e9
let hold_final_mv = evend*1e3
if ecend gt evend
  let hold_final_mv = ecend*1e3
end
let hold_rout_ohm = rout
let hold_pump_na = $hold_pump*1e9
let leak_idle_na = leak_idle*1e9
let leak_off_na = leak_off*1e9
let r_lpf_kohm = $rlpf/1e3
let icp_r_v = icp_md*1e-6*$rlpf

echo "pfd_ton_ns = $&pfd_ton_ns"
echo "pfd_ton_min_ns = $&pfd_ton_min_ns"
echo "pfd_updn_skew_ps = $&pfd_skew_ps"
echo "pfd_rail_skew_ps = $rskew_ps"
echo "icp_up_lo_ua = $&iu_lo"
echo "icp_dn_lo_ua = $&id_lo"
echo "icp_up_mid_ua = $&iu_md"
echo "icp_dn_mid_ua = $&id_md"
echo "icp_up_hi_ua = $&iu_hi"
echo "icp_dn_hi_ua = $&id_hi"
echo "mismatch_lo_pct = $&m_lo"
echo "mismatch_mid_pct = $&m_md"
echo "mismatch_hi_pct = $&m_hi"
echo "mismatch_pct = $&mismatch_pct"
echo "static_offset_ps = $&static_offset_ps"
echo "offset_charge_ps = $&offset_charge_ps"
echo "hold_settle_ns = $&hold_settle_ns"
echo "hold_final_mv = $&hold_final_mv"
echo "hold_rout_ohm = $&hold_rout_ohm"
echo "hold_pump_na = $&hold_pump_na"
echo "leak_idle_na = $&leak_idle_na"
echo "leak_off_na = $&leak_off_na"
echo "pfdcp_power_mw = $&pfdcp_power_mw"
echo "r_lpf_kohm = $&r_lpf_kohm"
echo "icp_r_v = $&icp_r_v"
echo "iref_pin_v = $virefb"
.endc
.end

* olas_cp at code 6 turned on with one side held on, out at 0.98 V: en alone, and en with hold falling

.subckt enable_rig up upb dn dnb en hold out vddi vdd vss
Xbias vddi rdy iv ic ib ir vm vi vddi vss vss olas_bias
Xlv iv iv vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xlc ic ic vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp up upb dn dnb out c1 vm hold vss vdd vdd vss en ir vdd vss olas_cp
Vc1 c1 vss 0.98
.ends enable_rig

* The dc values are the enabled state, for the op that gives the settled
* currents; the transient starts from the pwl values at 0, the pump off.
Vddi vddi 0 {vdd}
Vdd vdd 0 {vdd}
Vpdd pdd 0 {vdd}
Vlo lo 0 0
Ven en 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
Vhold hold 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* up held on, then dn held on; a and b with hold low throughout, c and d
* with hold falling as en rises, as the logic's CLOSE does
Xa pdd lo lo pdd en lo outa vddi vdd 0 enable_rig
Xb lo pdd pdd lo en lo outb vddi vdd 0 enable_rig
Xc pdd lo lo pdd en hold outc vddi vdd 0 enable_rig
Xd lo pdd pdd lo en hold outd vddi vdd 0 enable_rig
Vouta outa 0 0.98
Voutb outb 0 0.98
Voutc outc 0 0.98
Voutd outd 0 0.98

* Gear, because trap integration leaves the hold switches' gate charge
* ringing step by step through the ideal out source (+-1.4 uA at tt 50 ns
* after hold falls, alternating sign each step), which the 1 % test reads as
* a current still settling.
.option method=gear
.control
set num_threads=1
op
let t = i(vouta)
set ia = "$&t"
let t = -i(voutb)
set ib = "$&t"
let t = i(voutc)
set ic = "$&t"
let t = -i(voutd)
set id = "$&t"
tran 0.1n 305n 0 0.2n
let ia_end = $ia
let ib_end = $ib
let ic_end = $ic
let id_end = $id

* ---- SETTLING: LAST TIME OUTSIDE 1 % OF THE SETTLED CURRENT, FROM EN ------------
let ix = vector(length(time))
let late = time ge 5n
let off = late*(abs(i(vouta) - ia_end) gt 0.01*ia_end)
let en_up_settle_ns = (time[vecmax(off*ix)] - 5n)*1e9
let off = late*(abs(-i(voutb) - ib_end) gt 0.01*ib_end)
let en_dn_settle_ns = (time[vecmax(off*ix)] - 5n)*1e9
let off = late*(abs(i(voutc) - ic_end) gt 0.01*ic_end)
let en_close_up_settle_ns = (time[vecmax(off*ix)] - 5n)*1e9
let off = late*(abs(-i(voutd) - id_end) gt 0.01*id_end)
let en_close_dn_settle_ns = (time[vecmax(off*ix)] - 5n)*1e9

* ---- DUMP BACK WITHIN 10 MV OF OUT ------------------------------------------
let off = late*(abs(v(xa.xcp.dump) - 0.98) gt 0.01)
let en_up_dump_settle_ns = (time[vecmax(off*ix)] - 5n)*1e9
let off = late*(abs(v(xb.xcp.dump) - 0.98) gt 0.01)
let en_dn_dump_settle_ns = (time[vecmax(off*ix)] - 5n)*1e9

* ---- CURRENTS AT FIXED TIMES -------------------------------------------------
meas tran iu20 find i(vouta) at=20n
meas tran iu40 find i(vouta) at=40n
meas tran iu80 find i(vouta) at=80n
meas tran iu150 find i(vouta) at=150n
meas tran id20 find i(voutb) at=20n
meas tran id40 find i(voutb) at=40n
let en_up_settled_ua = ia_end*1e6
let en_dn_settled_ua = ib_end*1e6
let en_up_20ns_ua = iu20*1e6
let en_up_40ns_ua = iu40*1e6
let en_up_80ns_ua = iu80*1e6
let en_up_150ns_ua = iu150*1e6
let en_dn_20ns_ua = -id20*1e6
let en_dn_40ns_ua = -id40*1e6
print en_up_settle_ns en_dn_settle_ns en_close_up_settle_ns en_close_dn_settle_ns
print en_up_dump_settle_ns en_dn_dump_settle_ns en_up_settled_ua en_dn_settled_ua
print en_up_20ns_ua en_up_40ns_ua en_up_80ns_ua en_up_150ns_ua en_dn_20ns_ua en_dn_40ns_ua
.endc
.end

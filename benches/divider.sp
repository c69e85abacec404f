* olas_divider from a tank-like source, icml from olas_bias, fb into the PFD and logic flops
.include cells/olas_divider.spice

.param fin=4.0e9 enlo=0 ten=1n vcm=1.2 vpk=0.15

* ---- BIAS ----------------------------------------------------------------------------
* on from the start: its icml feeds the divider's ibias through a 0 V probe
Vbias vbias 0 {vdd}
Xb vbias rdy ivco icml ibuf iref vmid vint vbias 0 0 olas_bias
Vmicml icml ibias 0
Xlv ivco ivco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ VCO, buffer and pump diodes
Xlb ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlr iref iref 0 0 sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---- INPUT: 0.3 V DIFFERENTIAL PEAK THROUGH THE TANK'S ~150 OHM A SIDE ----------------
Vinp sp 0 dc {vcm} sin({vcm} {vpk} {fin} 0 0 0) ac 0.5
Vinn sn 0 dc {vcm} sin({vcm} {-vpk} {fin} 0 0 0) ac -0.5
Rsp sp inp 150
Rsn sn inn 150

* ---- DIVIDER AND ITS LOAD ----------------------------------------------------------------
Vcml vcml 0 {vdd}
Vdig vdig 0 {vdd}
Ven en 0 pwl(0 {enlo*vdd} {ten} {enlo*vdd} {ten+50p} {vdd})
Xdut inp inn fb en ibias vcml vdig 0 olas_divider_split
Xfp fb vdig vdig 0 0 vdig vdig fq1 sky130_fd_sc_hd__dfrtp_1   $ PFD flop
Xfl fb vdig vdig 0 0 vdig vdig fq2 sky130_fd_sc_hd__dfrtp_1   $ logic's counter flop
Cw_fb fb 0 20f                                                  $ route to the PFD and logic

* ---- LONE TSPC STAGE AT 2.6 GHZ, CLOCK THROUGH KIT INVERTERS -------------------------------
Vck cks 0 pulse(0 {vdd} 0 60p 60p {0.5/2.6e9-60p} {1/2.6e9})
Xk1 cks 0 0 vdig vdig ckb sky130_fd_sc_hd__inv_2
Xk2 ckb 0 0 vdig vdig ck sky130_fd_sc_hd__inv_2
Xts ck tq tqb vdig 0 olas_tspc_div2
Xtn tqb tnq tnqb vdig 0 olas_tspc_div2                           $ the next stage

.option method=trap
.control
set num_threads=1
set noaskquit

* ---- INPUT CAPACITANCE A SIDE, SMALL SIGNAL AT 4 GHZ, EN HIGH ------------------------------
alterparam enlo=1
reset
ac lin 1 4e9 4e9
let cin_ff = -imag(i(vinp))/(2*pi*4e9*0.5)*1e15
print cin_ff
destroy all

* ---- POWERED DOWN: SUPPLY CURRENT, AND FB STILL WITH THE INPUT RUNNING --------------------
alterparam enlo=0
alterparam ten=1
reset
op
let off_ua = (-i(vcml) - i(vdig) + i(vmicml))*1e6
print off_ua
destroy all
tran 4p 12n 0 4p
let fb_moves_off = vecmax(v(fb)) - vecmin(v(fb))
print fb_moves_off
destroy all
alterparam ten=1n

* ---- RUN A: 4.0 GHZ FROM EN; RUN B: 4.6 GHZ FROM THE DC POINT ------------------------------
foreach run 1 2
  if $run = 1
    alterparam fin=4.0e9
    alterparam enlo=0
    set tstop = 100n
  else
    alterparam fin=4.6e9
    alterparam enlo=1
    set tstop = 72n
  end
  reset
  let tin = 1/@vinp[sin][2]
  tran 4p $tstop 0 4p
  let dc2 = v(xdut.c2p) - v(xdut.c2n)
  let din = v(inp) - v(inn)
  let half = v(vcml)[0]/2
  let vsup = v(vcml)[0]
  * four fb periods after the start
  meas tran t3 when v(fb)=$&half rise=3
  meas tran t7 when v(fb)=$&half rise=7
  meas tran f3 when v(fb)=$&half fall=3
  meas tran t1 when v(fb)=$&half cross=1
  let div_ratio = (t7 - t3)/4/tin
  let fb_duty = (f3 - t3)/((t7 - t3)/4)
  if fb_duty < 0
    let fb_duty = fb_duty + 1
  end
  * delay: back from fb's 7th rise through each stage's causing edge
  let td = t7 - 16*tin + 1p
  meas tran tk3 when v(xdut.k3)=$&half rise=1 td=$&td
  let td = tk3 - 8*tin + 1p
  meas tran tk2 when v(xdut.k2)=$&half rise=1 td=$&td
  let td = tk2 - 4*tin + 1p
  meas tran tk1 when v(xdut.k1)=$&half rise=1 td=$&td
  let td = tk1 - 2*tin + 1p
  meas tran tk0 when v(xdut.k0)=$&half rise=1 td=$&td
  * dc2 rising makes k0 rise; the slave latch moves on din falling
  let td = tk0 - 2*tin + 1p
  meas tran tc when dc2=0 rise=1 td=$&td
  let td = tc - tin + 1p
  meas tran ti when din=0 fall=1 td=$&td
  let delay_ns = (t7 - ti)*1e9
  * power over the four fb periods; the CML's own is its supply plus icml
  meas tran icml avg i(vcml) from=$&t3 to=$&t7
  meas tran ibia avg i(vmicml) from=$&t3 to=$&t7
  meas tran idig avg i(vdig) from=$&t3 to=$&t7
  meas tran vin_pk max din from=$&t3 to=$&t7
  let cml_mw = (-icml + ibia)*vsup*1e3
  let digital_mw = -idig*vsup*1e3
  let icml_ua = ibia*1e6
  let vin_diff_pk = vin_pk
  if $run = 1
    let start_ns = (t1 - 1n)*1e9
    print div_ratio delay_ns fb_duty cml_mw digital_mw start_ns icml_ua vin_diff_pk
    * lone TSPC stage at 2.6 GHz, in the same run
    meas tran s2 when v(tqb)=$&half rise=2
    meas tran s6 when v(tqb)=$&half rise=6
    let tspc_ratio_26 = (s6 - s2)/4*2.6e9
    print tspc_ratio_26
  else
    let div_ratio_46 = div_ratio
    let delay_ns_46 = delay_ns
    let fb_duty_46 = fb_duty
    let cml_mw_46 = cml_mw
    let digital_mw_46 = digital_mw
    let vin_diff_pk_46 = vin_pk
    print div_ratio_46 delay_ns_46 fb_duty_46 cml_mw_46 digital_mw_46 vin_diff_pk_46
  end
  destroy all
end
.endc
.end

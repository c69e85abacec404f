* divider bench: olas_divider (CML /2, CML-to-CMOS, four TSPC /2) from an ideal
* differential sine of 0.3 V differential peak, common mode at vdd.
* Run A: 4.0 GHz, en rising at 1 ns from the powered-down DC state; start_ns
*        is the time from en to the first fb edge.
* Run B: 4.6 GHz (the fmax check; judged at ss), en high from the DC point.
* Run C: the first TSPC stage alone from an ideal rail-to-rail clock at 2.6 GHz.
* Prints div_ratio, delay_ns, fb_duty, cml_mw, digital_mw (run A), the same
* with suffix _46 (run B), tspc_ratio_26 (run C), cin_ff (input capacitance
* a side at 4 GHz, small signal at the running bias) and the powered-down
* current off_ua, and fb's excursion with en held low (fb_moves_off, V).
* A failed measurement prints -1.
.include cells/olas_divider.spice

.param fin=4.0e9 enlo=0 ten=1n vcm={vdd} vpk=0.15

Vcml vcml 0 {vdd}
Vdig vdig 0 {vdd}
Vinp inp 0 dc {vcm} sin({vcm} {vpk} {fin} 0 0 0) ac 0.5
Vinn inn 0 dc {vcm} sin({vcm} {-vpk} {fin} 0 0 0) ac -0.5
Ven en 0 pwl(0 {enlo*vdd} {ten} {enlo*vdd} {ten+50p} {vdd})
* icml: 50 uA sourced into ibias, with the compliance of the bias's pfet (it
* stops at vdd while en = 0 cuts the pin)
Bib vcml ibias I = 50u*tanh(max(v(vcml)-v(ibias),0)/0.1)
Xdut inp inn fb en ibias vcml vdig 0 olas_divider_split
Cfb fb 0 10f

* the first TSPC stage alone, ideal clock
Vck ck 0 pulse(0 {vdd} 0 30p 30p {0.5/2.6e9-30p} {1/2.6e9})
Xts ck tq tqb vdig 0 olas_tspc_div2
Cts tqb 0 6f

.option method=trap
.control
set num_threads=1
set noaskquit

* ---- input capacitance a side, small signal at the DC point (en high) ------
alterparam enlo=1
reset
ac lin 1 4e9 4e9
let cin = -imag(i(vinp))/(2*pi*4e9*0.5)
let cin_ff = cin*1e15
print cin_ff
destroy all

* ---- powered-down current (en low) -----------------------------------------
alterparam enlo=0
reset
op
let off_ua = -(i(vcml)+i(vdig))*1e6
print off_ua
destroy all

* ---- en held low with the input running: fb must not move -------------------
alterparam ten=1
reset
tran 4p 12n 0 4p
let fbv = v(fb)
let fb_moves_off = vecmax(fbv) - vecmin(fbv)
print fb_moves_off
destroy all
alterparam ten=1n

foreach run 1 2
  if $run = 1
    alterparam fin=4.0e9
    alterparam enlo=0
    let tstop = 100n
  else
    alterparam fin=4.6e9
    alterparam enlo=1
    let tstop = 72n
  end
  reset
  let tin = 1/@vinp[sin][2]
  tran 4p $&tstop 0 4p
  let dc2 = v(xdut.c2p) - v(xdut.c2n)
  let din = v(inp) - v(inn)
  let half = v(vcml)[0]/2
  let vsup = v(vcml)[0]
  * four fb periods after the start-up
  let t3 = -1
  let t7 = -1
  let f3 = -1
  meas tran t3 when v(fb)=$&half rise=3
  meas tran t7 when v(fb)=$&half rise=7
  meas tran f3 when v(fb)=$&half fall=3
  * start: the first fb edge after en rises at 1 ns (run A)
  let t1 = -1
  meas tran t1 when v(fb)=$&half cross=1
  let div_ratio = -1
  let fb_duty = -1
  if t7 > 0
    let div_ratio = (t7 - t3)/4/tin
    let fb_duty = (f3 - t3)/((t7 - t3)/4)
    if fb_duty < 0
      let fb_duty = fb_duty + 1
    end
  end
  * delay: walk back from fb's rise at t7 through each stage's causing edge
  let delay_ns = -1
  let tk3 = -1
  let tk2 = -1
  let tk1 = -1
  let tk0 = -1
  let tc = -1
  let ti = -1
  if t7 > 0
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
    if tk3 > 0 & tk2 > 0 & tk1 > 0 & tk0 > 0 & tc > 0 & ti > 0
      let delay_ns = (t7 - ti)*1e9
    end
  end
  * supply power over the four fb periods
  let cml_mw = -1
  let digital_mw = -1
  if t7 > 0
    meas tran icml avg i(vcml) from=$&t3 to=$&t7
    meas tran idig avg i(vdig) from=$&t3 to=$&t7
    let cml_mw = -icml*vsup*1e3
    let digital_mw = -idig*vsup*1e3
  end
  if $run = 1
    let start_ns = -1
    if t1 > 0
      let start_ns = (t1 - 1n)*1e9
    end
    print div_ratio delay_ns fb_duty cml_mw digital_mw start_ns
  else
    let div_ratio_46 = div_ratio
    let delay_ns_46 = delay_ns
    let fb_duty_46 = fb_duty
    let cml_mw_46 = cml_mw
    let digital_mw_46 = digital_mw
    print div_ratio_46 delay_ns_46 fb_duty_46 cml_mw_46 digital_mw_46
  end
  if $run = 1
    * run C rides on run A: the lone TSPC stage at 2.6 GHz
    let s2 = -1
    let s6 = -1
    meas tran s2 when v(tqb)=$&half rise=2
    meas tran s6 when v(tqb)=$&half rise=6
    let tspc_ratio_26 = -1
    if s6 > 0
      let tspc_ratio_26 = (s6 - s2)/4*2.6e9
    end
    print tspc_ratio_26
  end
  destroy all
end
.endc
.end

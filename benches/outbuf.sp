* olas_outbuf from a tank-like source, ibuf from olas_bias, into the ADC clock load
Vbias vbias 0 {vdd}
Xb vbias rdy ivco icml ibuf iref vmid vint vbias 0 0 olas_bias
Vmibuf ibuf ibias 0
Xlv ivco ivco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ VCO, divider and pump diodes
Xlc icml icml 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlr iref iref 0 0 sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* 0.35 V peak a side (0.7 V differential, the VCO's minimum) through the
* tank's ~150 Ohm a side; 200 fF a side (150 fF ADC + 50 fF route)
Vsp sp 0 dc 1.2 ac 0.5 sin(1.2 0.35 4g 0 0 0)
Vsn sn 0 dc 1.2 ac 0.5 180 sin(1.2 0.35 4g 0 0 180)
Rsp sp inp 150
Rsn sn inn 150
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut inp inn clkp clkn en ibias vdd 0 olas_outbuf
Clp clkp 0 200f
Cln clkn 0 200f
.option method=trap
.control
set num_threads=1
* 2 ps steps (1/125 of a cycle, ~13 points on a 20-80 % edge); 100 ns lets the AC couplings
* and the duty loop (slowest at ss, -40 C) settle; figures from 95 ns on
tran 2p 100n 0 2p
let vh = v(vdd)[0]*0.5
let v2 = v(vdd)[0]*0.2
let v8 = v(vdd)[0]*0.8
* edges, 20-80 %, both outputs
meas tran rp2 when v(clkp)=$&v2 rise=1 from=95n
meas tran rp8 when v(clkp)=$&v8 rise=1 from=rp2
meas tran fp8 when v(clkp)=$&v8 fall=1 from=95n
meas tran fp2 when v(clkp)=$&v2 fall=1 from=fp8
meas tran rn2 when v(clkn)=$&v2 rise=1 from=95n
meas tran rn8 when v(clkn)=$&v8 rise=1 from=rn2
meas tran fn8 when v(clkn)=$&v8 fall=1 from=95n
meas tran fn2 when v(clkn)=$&v2 fall=1 from=fn8
let rise_ps = (rp8-rp2)*1e12
if (rn8-rn2)*1e12 > rise_ps
  let rise_ps = (rn8-rn2)*1e12
end
let fall_ps = (fp2-fp8)*1e12
if (fn2-fn8)*1e12 > fall_ps
  let fall_ps = (fn2-fn8)*1e12
end
print rise_ps fall_ps
* duty at vdd/2: high time of one cycle over the mean period of five
meas tran tpr1 when v(clkp)=$&vh rise=1 from=95n
meas tran tpf1 when v(clkp)=$&vh fall=1 from=tpr1
meas tran tpr6 when v(clkp)=$&vh rise=6 from=95n
let duty_pct = (tpf1-tpr1)/((tpr6-tpr1)/5)*100
meas tran tnr1 when v(clkn)=$&vh rise=1 from=95n
meas tran tnf1 when v(clkn)=$&vh fall=1 from=tnr1
meas tran tnr6 when v(clkn)=$&vh rise=6 from=95n
let duty_n_pct = (tnf1-tnr1)/((tnr6-tnr1)/5)*100
meas tran tnfs when v(clkn)=$&vh fall=1 from=tpr1-125p
let skew_ps = (tnfs-tpr1)*1e12
print duty_pct duty_n_pct skew_ps
* latency, stage by stage on differential crossings
let din = v(inp)-v(inn)
let dop = v(xdut.op)-v(xdut.on)
let dx1 = v(xdut.x1p)-v(xdut.x1n)
let dx2 = v(xdut.x2p)-v(xdut.x2n)
let dx3 = v(xdut.x3p)-v(xdut.x3n)
let dck = v(clkp)-v(clkn)
meas tran tin when din=0 rise=1 from=95n
meas tran top when dop=0 rise=1 from=tin
meas tran tx1 when dx1=0 fall=1 from=top
meas tran tx2 when dx2=0 rise=1 from=tx1
meas tran tx3 when dx3=0 fall=1 from=tx2
meas tran tck when dck=0 rise=1 from=tx3
let delay_ps = (tck-tin)*1e12
print delay_ps
* supply power over 20 whole cycles
meas tran iavg avg i(vdd) from=95n to=100n
meas tran ibav avg i(vmibuf) from=95n to=100n
let outbuf_mw = (-iavg + ibav)*v(vdd)[0]*1e3
let ibuf_ua = ibav*1e6
print outbuf_mw ibuf_ua
* duty loop settled: vc drift over the last 10 ns
meas tran vc90 find v(xdut.vc) at=90n
meas tran vc100 find v(xdut.vc) at=100n
let settle_mv = abs(vc100-vc90)*1e3
print settle_mv
* ---- ADDITIVE JITTER ----------------------------------------------------------
* Per edge, for the two stages that still switch slowly (the pre-amplifier's
* output and S1's): the node's noise voltage over its slew at the crossing,
* summed in power. The noise is .noise at the operating point, integrated from
* 1 kHz to 40 GHz, where both stages sit at their crossing; the slews come from
* the 4.00 GHz run above. The tapered stages after S1 are left out, and the
* 150 Ohm source resistors' noise is counted as the buffer's.
let jdop = v(xdut.op)-v(xdut.on)
let jdx1 = v(xdut.x1p)-v(xdut.x1n)
let jsop = deriv(jdop)
let jsx1 = deriv(jdx1)
meas tran jsrop find jsop when jdop=0 rise=1 from=95n
meas tran jsrx1 find jsx1 when jdx1=0 fall=1 from=95n
set jsrop_s = "$&jsrop"
set jsrx1_s = "$&jsrx1"
noise v(xdut.op,xdut.on) vsp dec 10 1k 40g
set jvnop_s = "$&onoise_total"
noise v(xdut.x1p,xdut.x1n) vsp dec 10 1k 40g
set jvnx1_s = "$&onoise_total"
let jitter_op_fs = $jvnop_s/abs($jsrop_s)*1e15
let jitter_x1_fs = $jvnx1_s/abs($jsrx1_s)*1e15
let jitter_fs = sqrt(jitter_op_fs^2 + jitter_x1_fs^2)
print jitter_op_fs jitter_x1_fs jitter_fs
* ---- 3.84 GHz: same input amplitude and common mode --------------------------
alter @vsp[sin] = [ 1.2 0.35 3.84e9 0 0 0 ]
alter @vsn[sin] = [ 1.2 0.35 3.84e9 0 0 180 ]
tran 2p 100n 0 2p
let vh = v(vdd)[0]*0.5
let v2 = v(vdd)[0]*0.2
let v8 = v(vdd)[0]*0.8
meas tran qp2 when v(clkp)=$&v2 rise=1 from=95n
meas tran qp8 when v(clkp)=$&v8 rise=1 from=qp2
meas tran gp8 when v(clkp)=$&v8 fall=1 from=95n
meas tran gp2 when v(clkp)=$&v2 fall=1 from=gp8
meas tran qn2 when v(clkn)=$&v2 rise=1 from=95n
meas tran qn8 when v(clkn)=$&v8 rise=1 from=qn2
meas tran gn8 when v(clkn)=$&v8 fall=1 from=95n
meas tran gn2 when v(clkn)=$&v2 fall=1 from=gn8
let rise384_ps = (qp8-qp2)*1e12
if (qn8-qn2)*1e12 > rise384_ps
  let rise384_ps = (qn8-qn2)*1e12
end
let fall384_ps = (gp2-gp8)*1e12
if (gn2-gn8)*1e12 > fall384_ps
  let fall384_ps = (gn2-gn8)*1e12
end
print rise384_ps fall384_ps
meas tran upr1 when v(clkp)=$&vh rise=1 from=95n
meas tran upf1 when v(clkp)=$&vh fall=1 from=upr1
meas tran upr6 when v(clkp)=$&vh rise=6 from=95n
let duty384_pct = (upf1-upr1)/((upr6-upr1)/5)*100
meas tran unr1 when v(clkn)=$&vh rise=1 from=95n
meas tran unf1 when v(clkn)=$&vh fall=1 from=unr1
meas tran unr6 when v(clkn)=$&vh rise=6 from=95n
let duty_n384_pct = (unf1-unr1)/((unr6-unr1)/5)*100
print duty384_pct duty_n384_pct
* supply power over 19 whole cycles (4.948 ns)
meas tran javg avg i(vdd) from=95n to=99.948n
meas tran jbav avg i(vmibuf) from=95n to=99.948n
let outbuf384_mw = (-javg + jbav)*v(vdd)[0]*1e3
print outbuf384_mw
* input capacitance a side: differential 1 V small signal at the operating point
ac lin 1 4e9 4e9
let cin_ff = abs(imag(i(vsp)))/(2*pi*4e9*0.5)*1e15
print cin_ff
* disabled
alter ven dc=0
op
let off_ua = (abs(i(vdd)) + abs(i(vmibuf)))*1e6
print off_ua
.endc
.end

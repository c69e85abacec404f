* olas_outbuf from the tank at the VCO's least swing into the ADC clock pins
.include benches/adc_pins.spice

* BIAS
Vbias vbias 0 {vdd}
Xb vbias rdy ivco icml ibuf iref vmid vint vbias 0 0 olas_bias
Vmibuf ibuf ibias 0
Xlv ivco ivco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ VCO, divider and pump diodes
Xlc icml icml 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlr iref iref 0 0 sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* TANK
* 0.35 V peak a side, the VCO's least swing (0.7 V differential peak), on
* L1's tap at 0.68 vdd. Each side is driven through the tank's own impedance:
* 150 Ohm (class B gives 0.2 V differential peak a mA of core current, about
* 310 Ohm across the tank) in parallel with half of L1 and the C that tunes
* it to the run's frequency. Retune ctp and ctn with the sources.
Vcm cm 0 {0.68*vdd}
Vsp sp cm dc 0 ac 0.5 sin(0 0.35 4g 0 0 0)
Vsn sn cm dc 0 ac 0.5 180 sin(0 0.35 4g 0 0 180)
Rtp sp inp 150
Ltp sp inp 0.75n
Ctp sp inp 2.1109p
Rtn sn inn 150
Ltn sn inn 0.75n
Ctn sn inn 2.1109p

* BUFFER INTO THE ADC PINS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut inp inn clkp clkn en ibias vdd 0 olas_outbuf
Xpins clkp clkn 0 olas_adc_pins
.option method=trap

.control
set num_threads=1
set wr_singlescale
save v(inp) v(inn) v(clkp) v(clkn) v(xpins.pinp) v(xpins.pinn) v(rdy) v(xdut.vc) i(vdd) i(vmibuf) i(vsp) v(xdut.op) v(xdut.on) v(xdut.x1p) v(xdut.x1n)

* 4.00 GHZ
* 2 ps steps, 125 a cycle. The duty loop starts from the no-signal point and
* settles within 80 ns at ss -40 C, and the last 40 ns are judged.
tran 2p 120n 0 2p
wrdata outbuf_400.txt v(inp) v(inn) v(clkp) v(clkn) v(xpins.pinp) v(xpins.pinn) v(rdy) v(xdut.vc) i(vdd) i(vmibuf)

* ADDITIVE JITTER
* Noise voltage over slew at the two stages that still switch slowly, the
* pre-amplifier's output and S1's, summed in power. The noise is .noise at
* the operating point, where both stages sit at their crossing, from 1 kHz to
* 40 GHz; the slews come from the 4.00 GHz run. S2 to S4 are left out, and
* the tank's 150 Ohm noise is counted as the buffer's.
let jdop = v(xdut.op)-v(xdut.on)
let jdx1 = v(xdut.x1p)-v(xdut.x1n)
let jsop = deriv(jdop)
let jsx1 = deriv(jdx1)
meas tran jsrop find jsop when jdop=0 rise=1 from=110n
meas tran jsrx1 find jsx1 when jdx1=0 fall=1 from=110n
set jsrop_s = "$&jsrop"
set jsrx1_s = "$&jsrx1"
* a save list leaves .noise nothing to write
delete all
noise v(xdut.op,xdut.on) vsp dec 10 1k 40g
set jvnop_s = "$&onoise_total"
noise v(xdut.x1p,xdut.x1n) vsp dec 10 1k 40g
set jvnx1_s = "$&onoise_total"
let jitter_op_fs = $jvnop_s/abs($jsrop_s)*1e15
let jitter_x1_fs = $jvnx1_s/abs($jsrx1_s)*1e15
let jitter_fs = sqrt(jitter_op_fs^2 + jitter_x1_fs^2)
print jitter_op_fs jitter_x1_fs jitter_fs

* 3.84 GHZ
* 1/((2 pi 3.84 GHz)^2 0.75 nH)
alter @vsp[sin] = [ 0 0.35 3.84e9 0 0 0 ]
alter @vsn[sin] = [ 0 0.35 3.84e9 0 0 180 ]
alter ctp = 2.2905e-12
alter ctn = 2.2905e-12
save v(inp) v(inn) v(clkp) v(clkn) v(xpins.pinp) v(xpins.pinn) v(rdy) v(xdut.vc) i(vdd) i(vmibuf) i(vsp)
tran 2p 120n 0 2p
wrdata outbuf_384.txt v(inp) v(inn) v(clkp) v(clkn) v(xpins.pinp) v(xpins.pinn) v(rdy) v(xdut.vc) i(vdd) i(vmibuf)

* INPUT CAPACITANCE
* a side, at the operating point
ac lin 1 4e9 4e9
let cin_ff = imag(-i(vsp)/v(inp))/(2*pi*4e9)*1e15
print cin_ff

* DISABLED
alter ven dc=0
op
let off_ua = (abs(i(vdd)) + abs(i(vmibuf)))*1e6
print off_ua
.endc
.end

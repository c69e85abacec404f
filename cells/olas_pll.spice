* olas_pll: the whole analog loop of Olas (level; .include'd by the benches,
* its leaf blocks come from the cells list).
*
* Pins: ref fb clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0
*       en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd vss
* ref, the logic's outputs (b*, icp*, en_*, hold, vint_c) and ready are the
* pins the control logic (olas_ctrl) drives and reads; fb goes back to it.
*
* Each block takes its supply through its own zero-volt source (vam_*), so
* the loop bench can give the power of each block (DR-9); they are current
* probes, not circuit elements.
.subckt olas_pll ref fb clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0
+ en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd vss

vam_bias vdd vdd_bias 0
vam_vco  vdd vdd_vco  0
vam_div  vdd vdd_div  0
vam_buf  vdd vdd_buf  0
vam_pfd  vdd vdd_pfd  0
vam_cp   vdd vdd_cp   0

* Bias: constant-gm currents for the CML stages, V/R currents for the pump
* and the VCO core, vmid, vint (class B, then class C on vint_c), ready.
xbias en_bias ready ivco icml ibuf iref vmid vint vdd_bias vss vint_c olas_bias

* VCO: nested-gm core, coils, core current source and vint driver.
xvco outp outn vctrl b3 b2 b1 b0 en_vco vdd_vco vss ivco vint olas_vco

* Feedback divider, /32: CML /2, CML-to-CMOS, four TSPC /2.
xdiv outp outn fb en_div icml vdd_div vss olas_divider

* Output buffer to the ADC's clock pins (their load is outside the IP).
xbuf outp outn clkp clkn en_buf ibuf vdd_buf vss olas_outbuf

* Phase detector, charge pump and filter. The PFD and pump are enabled
* together when the loop closes (en_cp).
xpfd ref fb up upb dn dnb en_cp vdd_pfd vss olas_pfd
xcp up upb dn dnb vctrl c1 vmid hold icp3 icp2 icp1 icp0 en_cp iref vdd_cp vss olas_cp
xlpf vctrl c1 vss olas_lpf
.ends olas_pll

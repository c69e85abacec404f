.subckt olas_pll ref fb clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0
+ en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd vss

* SUPPLY PROBES
* Zero-volt sources in each block's supply, so the loop bench can read every
* block's power.
vam_bias vdd vdd_bias 0
vam_vco  vdd vdd_vco  0
vam_div  vdd vdd_div  0
vam_buf  vdd vdd_buf  0
vam_pfd  vdd vdd_pfd  0
vam_cp   vdd vdd_cp   0

* BIAS
xbias en_bias ready ivco icml ibuf iref vmid vint vdd_bias vss vint_c olas_bias

* VCO
xvco outp outn vctrl b3 b2 b1 b0 en_vco vdd_vco vss ivco vint olas_vco

* FEEDBACK DIVIDER, /32
xdiv outp outn fb en_div icml vdd_div vss olas_divider

* OUTPUT BUFFER
xbuf outp outn clkp clkn en_buf ibuf vdd_buf vss olas_outbuf

* PFD, PUMP AND FILTER
xpfd ref fb up upb dn dnb en_cp vdd_pfd vss olas_pfd
xcp up upb dn dnb vctrl c1 vmid hold icp3 icp2 icp1 icp0 en_cp iref vdd_cp vss olas_cp
xlpf vctrl c1 vss olas_lpf
.ends olas_pll

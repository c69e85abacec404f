* olas_lpf: second-order passive loop filter
.subckt olas_lpf vctrl c1 vss
* R: res_high_po at 1.41 um, the width of the bias's V/R reference, so Icp.R
* tracks over process and temperature; 230 ohm/um plus 280 ohm of heads at tt
* gives 9.6 kohm at l = 40.5 um
XR vctrl c1 vss sky130_fd_pr__res_high_po_1p41 l=40.5
* C1: 30 plates of 30 x 30 um, 54.5 pF (0.027 mm2); c1 is a port so the
* pump's hold driver can precharge it
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
* C2: 0.5 pF, because the VCO's varactors load vctrl with 0.9-1.0 pF more
* (model bench, tt) and the loop is designed for 1.5 pF in all
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
Cw_vctrl vctrl vss 15f   $ wire estimate, filter to the varactors and the pump
.ends olas_lpf

* olas_lpf: second-order passive loop filter of the Olas PLL.
* Z(s) = (1 + s.R.C1) / (s.(C1 + C2).(1 + s.R.Cs)), Cs = C1.C2/(C1 + C2):
* R 9.6 kohm, C1 54 pF, C2 1.5 pF (architecture, "Loop design": zero near
* fc/6, pole near 5 fc with Icp 140 uA and Kvco 300 MHz/V, fc ~ 2 MHz).
* R is res_high_po at width 1.41 um, the width the bias's V/R reference must use
* so that Icp.R tracks over process and temperature (DR-1).  c1 is a port so the
* pump's hold driver can precharge C1 directly (DR-8).
.subckt olas_lpf vctrl c1 vss
* R: 1.41 um wide res_high_po, 230 ohm/um plus 280 ohm of heads at tt:
* l = 40.5 um gives 9.6 kohm (kit: +19 % at ss, -16 % at ff); body to vss
XR vctrl c1 vss sky130_fd_pr__res_high_po_1p41 l=40.5
* C1: 30 MIM plates of 30 x 30 um (1.82 pF each at tt), 54.5 pF, ~0.027 mm2
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
* C2: one 27.3 x 27.3 um plate, 1.5 pF at tt
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
Cw_vctrl vctrl vss 15f   $ wire estimate, filter to VCO varactors and pump
.ends olas_lpf

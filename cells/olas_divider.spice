* olas_divider (level): the feedback divider, /32 =
* CML /2 (from the tank) -> CML-to-CMOS -> four TSPC /2 -> fb.
* Supplies: vdd feeds the CML /2, vddd the CMOS part; the level's port list
* ties both to vdd, and benches split them through olas_divider_split.
.subckt olas_divider inp inn fb en ibias vdd vss
Xdiv inp inn fb en ibias vdd vdd vss olas_divider_split
.ends olas_divider

.subckt olas_divider_split inp inn fb en ibias vdd vddd vss
Xcml inp inn c2p c2n en ibias vdd vss olas_cml_div2
Xcvt c2p c2n k0 vddd vss olas_cml2cmos
Xt1 k0 q1 k1 vddd vss olas_tspc_div2
Xt2 k1 q2 k2 vddd vss olas_tspc_div2
Xt3 k2 q3 k3 vddd vss olas_tspc_div2
Xt4 k3 q4 fb vddd vss olas_tspc_div2
.ends olas_divider_split

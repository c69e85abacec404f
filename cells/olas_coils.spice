* olas_coils: the nested-gm VCO's three coupled coils as pi models (not drawn;
* they stay outside the drawn core).  Ports: outp outn vct gp gn vint tail vtail
*   L1  outp-outn, centre tap vct   tank coil, 1.50 nH differential
*   L3  gp-gn,     centre tap vint  gate/secondary coil, 1.60 nH differential
*   L4  tail-vtail                  tail coil, 0.60 nH; in series with CH
*                                   (vtail to vss, in the vco level) it
*                                   resonates at 2f0 and holds the tail there
* Each centre-tapped coil is two halves drawn from the tap outwards, so the
* halves' mutual coupling is negative for the differential mode (series
* aiding) and both halves carry the common mode the same way.
* Couplings (stated): k13 = 0.8 between L1 and L3 (each half to its
* neighbour; cross-half terms 0.8 x the halves' own coupling); k14 = 0.25 and
* k34 = 0.25 from the tail coil to each half, which links the common-mode
* (2f0) flux only: the differential flux cancels over the two halves.
* Series R gives Q = coil_q at 4 GHz (the corner's .param: 10 ss, 11 tt,
* 12 ff); oxide C (metal over field oxide) and substrate R at each end.
.subckt olas_coils outp outn vct gp gn vint tail vtail
.param f_q = 4e9
.param kh1 = 0.6
.param kh3 = 0.35
* half inductances: L_diff = 2 lh (1 + kh)
.param lh1 = 0.4688n
.param lh3 = 0.5926n
.param l4 = 0.60n
* R per half so that the differential Q is coil_q at 4 GHz
.param rh1 = {2*3.14159265*f_q*lh1*(1+kh1)/coil_q}
.param rh3 = {2*3.14159265*f_q*lh3*(1+kh3)/coil_q}
.param r4 = {2*3.14159265*f_q*l4/coil_q}

* ---- L1: tank coil (≈ 300 um octagon, 2 turns, top metal; estimate) ----
L1a vct n1a {lh1}
R1a n1a outp {rh1}
L1b vct n1b {lh1}
R1b n1b outn {rh1}
* oxide C 25 fF at each outer end, 20 fF at the tap; substrate R 400 ohm
Cox1p outp s1p 25f
Rsb1p s1p 0 400
Cox1n outn s1n 25f
Rsb1n s1n 0 400
Cox1c vct s1c 20f
Rsb1c s1c 0 400

* ---- L3: gate coil, stacked under L1 for k13 = 0.8 (estimate) ----
L3a vint n3a {lh3}
R3a n3a gp {rh3}
L3b vint n3b {lh3}
R3b n3b gn {rh3}
* lower metal, closer to the substrate: 30 fF an end
Cox3p gp s3p 30f
Rsb3p s3p 0 400
Cox3n gn s3n 30f
Rsb3n s3n 0 400
Cox3c vint s3c 20f
Rsb3c s3c 0 400

* ---- L4: tail coil, small loop inside L1/L3 (k 0.25) ----
L4 tail n4 {l4}
R4 n4 vtail {r4}
Cox4 tail s4 10f
Rsb4 s4 0 400

* ---- couplings ----
* halves of one coil: -kh (drawn from the tap outwards)
K1ab L1a L1b -0.6
K3ab L3a L3b -0.35
* k13 = 0.8: same side 0.8, cross sides -0.8*kh
K13aa L1a L3a 0.8
K13bb L1b L3b 0.8
K13ab L1a L3b -0.367
K13ba L1b L3a -0.367
* k14 = k34 = 0.25 to the common mode
K14a L1a L4 0.25
K14b L1b L4 0.25
K34a L3a L4 0.25
K34b L3b L4 0.25
.ends olas_coils

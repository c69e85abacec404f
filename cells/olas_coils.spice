.subckt olas_coils outp outn vct gp gn vint tail vtail

* VALUES
* L1 1.5 nH and L3 1.6 nH differential, each two halves drawn from the
* tap outwards: L_diff = 2 lh (1 + kh). L1's halves couple at 0.6, as in a
* two-turn symmetric coil, so its common mode resonates near 2f0 and the
* tail coil (0.6 nH, k14 = k34 = 0.25) sees a high impedance there.
* Series R sets Q = coil_q at 4 GHz (10 ss, 11 tt, 12 ff).
.param f_q = 4e9
.param kh1 = 0.6
.param kh3 = 0.35
.param lh1 = 0.4688n
.param lh3 = 0.5926n
.param l4 = 0.60n
.param rh1 = {2*3.14159265*f_q*lh1*(1+kh1)/coil_q}
.param rh3 = {2*3.14159265*f_q*lh3*(1+kh3)/coil_q}
.param r4 = {2*3.14159265*f_q*l4/coil_q}

* L1 TANK COIL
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

* L3 GATE COIL
* stacked under L1 for k13 = 0.8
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

* L4 TAIL COIL
L4 tail n4 {l4}
R4 n4 vtail {r4}
Cox4 tail s4 10f
Rsb4 s4 0 400

* COUPLINGS
* halves of one coil, drawn from the tap outwards
K1ab L1a L1b -0.6
K3ab L3a L3b -0.35
* k13 = 0.8 on the same side, cross sides -0.8 sqrt(kh1 kh3)
K13aa L1a L3a 0.8
K13bb L1b L3b 0.8
K13ab L1a L3b -0.367
K13ba L1b L3a -0.367
* k14 = k34 = 0.25, which link the common mode (2f0) only
K14a L1a L4 0.25
K14b L1b L4 0.25
K34a L3a L4 0.25
K34b L3b L4 0.25
.ends olas_coils

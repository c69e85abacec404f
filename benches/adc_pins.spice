.subckt olas_adc_pins clkp clkn vss

* ROUTE
* 600 um of metal4, 1 um wide, a side, in four pi sections. The buffer sits
* by the tank, and the pair runs from it past the coils to the ADC's clock
* pins. Metal4 is the lowest-capacitance layer under the coils' metal5, and
* the two wires run apart without a shield, so only their capacitance to the
* substrate counts. The kit's typical metal4 figures: 47 mOhm/sq, 8.42 aF/um2
* of area and 36.68 aF/um of fringe an edge, so 28.2 Ohm and 49.1 fF a side.
.param rsq = 0.047
.param carea = 8.42e-18
.param cedge = 36.68e-18
.param length = 600
.param width = 1
.param rseg = {rsq*length/width/4}
.param cseg = {(carea*width + 2*cedge)*length/4}
Rp1 clkp p1 {rseg}
Rp2 p1 p2 {rseg}
Rp3 p2 p3 {rseg}
Rp4 p3 pinp {rseg}
Cp0 clkp vss {cseg/2}
Cp1 p1 vss {cseg}
Cp2 p2 vss {cseg}
Cp3 p3 vss {cseg}
Cp4 pinp vss {cseg/2}
Rn1 clkn n1 {rseg}
Rn2 n1 n2 {rseg}
Rn3 n2 n3 {rseg}
Rn4 n3 pinn {rseg}
Cn0 clkn vss {cseg/2}
Cn1 n1 vss {cseg}
Cn2 n2 vss {cseg}
Cn3 n3 vss {cseg}
Cn4 pinn vss {cseg/2}

* ADC CLOCK PINS
Cadcp pinp vss 150f
Cadcn pinn vss 150f
.ends olas_adc_pins

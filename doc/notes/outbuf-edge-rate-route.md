# outbuf: edges over 40 ps at tt through the ADC pins' route

**Seen.** `signoff sim signoff/olas.toml outbuf --corner tt --at temp=27`
at 55bf59c, with the ADC's clock pins behind the route estimate
(olas_adc_pins: 28.2 Ω and 49.1 fF a side in four π sections, then
150 fF): the slowest 20–80 % rise in the last 40 ns is 42.7 ps at the pins
and 42.0 ps at the driver, against the 40 ps budget at tt. Every rise in
the window is within 0.01 ps of the others. The falls are 38.4 and 37.6 ps.
At tt −40 and 125 °C the rise is 43.0 and 43.5 ps at the pins.

**Cause.** The load, not the drive. Two copies of the bench's deck at tt,
4.00 GHz only, 100 ns, with a lumped 200 fF a side in place of the pins'
file, gave 39.73 ps at the driver with the earlier drive (150 Ω, 1.2 V
common mode) and 39.74 ps with the present one (the tank's impedance on
0.68 vdd). The total capacitance is nearly the same (214 against 215 fF a
side with the 15 fF wire estimate), but 150 fF of it now sits behind the route's 28 Ω.
The route's Elmore delay to the pin is 4.9 ps.

**Not mended.** The cell was landed as it was measured, so S3 and S4 were
not resized. A wider S4 (w 56) gave 35 ps for 0.5 mW more on a lumped load
(the cell's own comment), and the buffer is already 1.25 mW over its power
budget at tt, so the edge and the power have to be solved together. A
wider route lowers the resistance in proportion but adds 5 fF a side for
each µm of width. It was not tried either.

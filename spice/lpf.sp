* loop filter
.subckt lpf vctrl vss
* 11 kOhm zero resistor: 42.4 squares of rppd, 2u wide for matching and low
* flicker. It sets a 3.0 MHz crossover with the 275 MHz/V that the filtered
* varactor gives at the typical lock point.
xr1 vctrl n1 vss rppd w=2u l=84.8u
* C1 24 pF in four 6 pF plates, zero at 600 kHz
xc1a n1 vss cap_cmim w=63.2u l=63.2u
xc1b n1 vss cap_cmim w=63.2u l=63.2u
xc1c n1 vss cap_cmim w=63.2u l=63.2u
xc1d n1 vss cap_cmim w=63.2u l=63.2u
* C2 0.24 pF drawn. vctrl carries 0.36 pF outside the filter at 0.6 V (an .ac
* of cp, vmon, vco with its varactor filter and the top's wire at typical),
* so C2 is 0.6 pF in all and C1/C2 = 40
xc2 vctrl vss cap_cmim w=12.65u l=12.65u
cw_vctrl vctrl vss 1f
cw_n1 n1 vss 2.5f
.ends

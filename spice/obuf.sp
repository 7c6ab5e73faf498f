* CML output buffer, one 4 mA stage
.subckt obuf in_p in_n out_p out_n ib_obuf vdd vss

* tail mirror
* 12u/0.5u fingers: low Vdsat, the 4 mA tail sees under 0.25 V at slow
* The tail runs at a lower Vds than the diode, so it is ratioed 88 rather
* than 80 to land near 4 mA at typical.
xdiode ib_obuf ib_obuf vss vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtail tail ib_obuf vss vss sg13_lv_nmos w=1056u l=0.5u ng=88 as=204.2p ad=200.6p ps=1114u pd=1089u

* output pair
* 24u/0.13u: steers most of 4 mA from the pre-driver's 0.9 Vppd at typical.
* A wider pair would load the trimmed node and pull its pole below 4.4 GHz.
xoutput_p out_n in_p tail vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xoutput_n out_p in_n tail vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* 100 ohm: common mode vdd - 0.2 V
xload_p vdd out_p vss rppd w=8u l=2.9u
xload_n vdd out_n vss rppd w=8u l=2.9u

* wire estimate
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_ib_obuf ib_obuf vss 1f
cw_tail tail vss 1.5f
cw_out_p out_p vss 1f
cw_out_n out_n vss 1f
cw_vdd vdd vss 1.5f
.ends

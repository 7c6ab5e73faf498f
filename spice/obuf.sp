* CML output buffer, two stages
.subckt obuf in_p in_n out_p out_n ib_obuf vdd vss

* tail mirror
* 12u/0.5u fingers: low Vdsat, the 4 mA tail sees under 0.25 V at slow
* The tails run at a lower Vds than the diode, so they are ratioed 22 and
* 88 rather than 20 and 80 to land near 1 mA and 4 mA at typical.
xdiode ib_obuf ib_obuf vss vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtail1 tail1 ib_obuf vss vss sg13_lv_nmos w=264u l=0.5u ng=22 as=53.76p ad=50.16p ps=297u pd=272.4u
xtail2 tail2 ib_obuf vss vss sg13_lv_nmos w=1056u l=0.5u ng=88 as=204.2p ad=200.6p ps=1114u pd=1089u

* input stage, 1 mA
* 12u/0.13u: 24 fF seen from the divider, gain near 2
xinput_p mid_n in_p tail1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xinput_n mid_p in_n tail1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* 640 ohm: up to 0.6 V a side to steer the output pair
xload1_p vdd mid_p vss rppd w=2u l=4.8u
xload1_n vdd mid_n vss rppd w=2u l=4.8u

* output stage, 4 mA
* 40u/0.13u: lowest Vgs that the first stage still drives at 4.4 GHz
xoutput_p out_n mid_p tail2 vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xoutput_n out_p mid_n tail2 vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 112 ohm: common mode vdd - 0.22 V, swing margin at slow
xload2_p vdd out_p vss rppd w=8u l=3.3u
xload2_n vdd out_n vss rppd w=8u l=3.3u

* wire estimate
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_ib_obuf ib_obuf vss 2f
cw_tail1 tail1 vss 1.5f
cw_tail2 tail2 vss 1.5f
cw_mid_p mid_p vss 1.5f
cw_mid_n mid_n vss 1.5f
cw_out_p out_p vss 1f
cw_out_n out_n vss 1f
cw_vdd vdd vss 2f
.ends

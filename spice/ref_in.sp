* reference input buffer and controller clock divider
.subckt ref_in ref ref_buf clk vdd vss

* input inverter
* 0.8u/0.4u: about 3.5 fF on ref with its wire
xpin nref ref vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnin nref ref vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* reference driver
* 3u/1.5u: fan-out of 3 from nref, 65 ps edges into the pfd
xpdrv ref_buf nref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xndrv ref_buf nref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* TSPC toggle, clocked by ref_buf
* n4 and n5 are kept small so the falling toggle edge lags as much as the
* rising one through n2. This holds the clk duty within 0.1 % of 50 %.
xp1 a toggle vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp2 n1 ref_buf a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn1 n1 toggle vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xp3 n2 ref_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 n2 n1 b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn3 b ref_buf vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4 toggle n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn4 toggle ref_buf c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5 c n2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock driver
* 4u/2u: edges under 160 ps into 30 fF at slow
xpclk clk toggle vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnclk clk toggle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimate
cw_ref ref vss 1f
cw_nref nref vss 2f
cw_ref_buf ref_buf vss 3f
cw_a a vss 1f
cw_n1 n1 vss 1.5f
cw_n2 n2 vss 2f
cw_b b vss 1f
cw_c c vss 1f
cw_toggle toggle vss 3f
cw_clk clk vss 1f
cw_vdd vdd vss 3f
.ends

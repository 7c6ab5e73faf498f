* bias currents and reference voltages
.subckt bias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q
+ vsearch vb_var1 vb_var2 vb_var3 pd vdd vss

* reference diode and its copy to the PMOS side
* 8u/2u: long channel, since the copy sees 0.05 V less to 0.25 V more Vds than
* the diode over the corners. It is 2.5 % narrower to cancel the offset at typical.
xreference iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsink pgate iref vss vss sg13_lv_nmos w=7.8u l=2u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u

* PMOS mirror, 50 uA each
* 32u/2u: low Vsg leaves the NMOS copy saturated at slow
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_cp ib_cp pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_vco ib_vco pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_qdiv ib_qdiv pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_div2 ib_div2 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_qed ib_qed pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_obuf_i ib_obuf_i pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_obuf_q ib_obuf_q pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* power-down
* pd grounds the reference gate and lifts the PMOS gates to vdd. The bench
* current at iref then flows to vss through the pull-down.
xpd_inverter_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd_inverter_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_reference iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd_pgate pgate pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* search voltage, vdd/2
* 15k a side: 7.5k source for the hold switch into the loop filter
xrsearch_top vdd vsearch vss rppd w=0.5u l=28.7u
xrsearch_bottom vsearch vss vss rppd w=0.5u l=28.7u
xcsearch vsearch vss cap_cmim w=57u l=57u

* varactor slice biases, 120k each, 5 pF against gate-line noise
xrvar1_top vdd vb_var1 vss rppd w=0.5u l=119.9u
xrvar1_bottom vb_var1 vss vss rppd w=0.5u l=110.6u
xcvar1 vb_var1 vss cap_cmim w=57u l=57u
xrvar2_top vdd vb_var2 vss rppd w=0.5u l=50.6u
xrvar2_bottom vb_var2 vss vss rppd w=0.5u l=179.9u
xcvar2 vb_var2 vss cap_cmim w=57u l=57u
* vb_var3 sits at vdd, filtered through 30k
xrvar3 vdd vb_var3 vss rppd w=0.5u l=57.6u
xcvar3 vb_var3 vss cap_cmim w=57u l=57u


* wire estimate
cw_iref iref vss 2f
cw_pgate pgate vss 5f
cw_ib_cp ib_cp vss 1f
cw_ib_vco ib_vco vss 1f
cw_ib_qdiv ib_qdiv vss 1f
cw_ib_div2 ib_div2 vss 1f
cw_ib_qed ib_qed vss 1f
cw_ib_obuf_i ib_obuf_i vss 1f
cw_ib_obuf_q ib_obuf_q vss 1f
cw_pd pd vss 1.5f
cw_pd_b pd_b vss 1.5f
cw_vsearch vsearch vss 1.5f
cw_vb_var1 vb_var1 vss 1.5f
cw_vb_var2 vb_var2 vss 1.5f
cw_vb_var3 vb_var3 vss 1f
cw_vdd vdd vss 7.5f
.ends

* CML quadrature divide-by-2 with skew trim
.subckt qdiv tank_p tank_n i_p i_n q_p q_n trim5 trim4 trim3 trim2 trim1 trim0 vb_cm ib_qdiv vdd vss

* clock coupling from the tank
* 5.5u square: 25.6 fF on each tank node, 0.47 of the tank swing at the gates
xcclock_p tank_p clock_p cap_cmim w=5.5u l=5.5u
xcclock_n tank_n clock_n cap_cmim w=5.5u l=5.5u
* The clock devices are the latch tails, so their gates are biased from the
* mirror diode and not from vb_cm, which is left unused. Dropping the separate
* tail gives the two-high stack its headroom at 1.14 V.
* 5.3k rppd: high-pass corner near 0.3 GHz
xrbias_p clock_p ib_qdiv vss rppd w=0.5u l=10u
xrbias_n clock_n ib_qdiv vss rppd w=0.5u l=10u

* mirror diode
* 0.7u: each 14u clock device carries 1 mA at rest, about 4 mA in all
* while switching at slow
xdiode ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* master latch, tracks while tank_p is high, gives I
* 14u clock, 28u tracking, 20u cross pair: the tracking pair is the stronger so
* the divider still locks at 8.8 GHz at slow, and the cross pair holds at 6.2 GHz
xmaster_track master_track clock_p vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xmaster_hold master_hold clock_n vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xmaster_in_p i_n q_n master_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmaster_in_n i_p q_p master_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmaster_cross_p i_n i_p master_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
xmaster_cross_n i_p i_n master_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
* 250 ohm loads: common mode near vdd - 0.3 V
xrload_i_p vdd i_p vss rppd w=2u l=1.8u
xrload_i_n vdd i_n vss rppd w=2u l=1.8u

* slave latch, tracks while tank_n is high, gives Q
xslave_track slave_track clock_n vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xslave_hold slave_hold clock_p vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xslave_in_p q_n i_p slave_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xslave_in_n q_p i_n slave_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xslave_cross_p q_n q_p slave_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
xslave_cross_n q_p q_n slave_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
xrload_q_p vdd q_p vss rppd w=2u l=1.8u
xrload_q_n vdd q_n vss rppd w=2u l=1.8u

* bank select
* The bank switches return to these lines instead of vss. A low line
* enables its bank and a high one holds every switch of it off. The p and
* n bank currents cancel on a line, so 1u/2u inverters drive it.
xselect_q_n return_q trim5 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_q_p return_q trim5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_i_n return_i return_q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_i_p return_i return_q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bank, I side
* binary from about 1 fF. The least bit is a minimum cmim whose lower plate
* also has a minimum cmim to vss, which halves its step.
* More capacitance slows the divider at slow and buys little skew, because
* the slave then follows the late I edge.
xcbank_i_p4 i_p bank_i_p4 cap_cmim w=1.14u l=9.12u
xswitch_i_p4 bank_i_p4 trim4 return_i vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcbank_i_n4 i_n bank_i_n4 cap_cmim w=1.14u l=9.12u
xswitch_i_n4 bank_i_n4 trim4 return_i vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcbank_i_p3 i_p bank_i_p3 cap_cmim w=1.14u l=4.56u
xswitch_i_p3 bank_i_p3 trim3 return_i vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_i_n3 i_n bank_i_n3 cap_cmim w=1.14u l=4.56u
xswitch_i_n3 bank_i_n3 trim3 return_i vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_i_p2 i_p bank_i_p2 cap_cmim w=1.14u l=2.28u
xswitch_i_p2 bank_i_p2 trim2 return_i vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcbank_i_n2 i_n bank_i_n2 cap_cmim w=1.14u l=2.28u
xswitch_i_n2 bank_i_n2 trim2 return_i vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcbank_i_p1 i_p bank_i_p1 cap_cmim w=1.14u l=1.14u
xswitch_i_p1 bank_i_p1 trim1 return_i vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcbank_i_n1 i_n bank_i_n1 cap_cmim w=1.14u l=1.14u
xswitch_i_n1 bank_i_n1 trim1 return_i vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcbank_i_p0 i_p bank_i_p0 cap_cmim w=1.14u l=1.14u
xcshunt_i_p0 bank_i_p0 vss cap_cmim w=1.14u l=1.14u
xswitch_i_p0 bank_i_p0 trim0 return_i vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcbank_i_n0 i_n bank_i_n0 cap_cmim w=1.14u l=1.14u
xcshunt_i_n0 bank_i_n0 vss cap_cmim w=1.14u l=1.14u
xswitch_i_n0 bank_i_n0 trim0 return_i vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bank, Q side
xcbank_q_p4 q_p bank_q_p4 cap_cmim w=1.14u l=9.12u
xswitch_q_p4 bank_q_p4 trim4 return_q vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcbank_q_n4 q_n bank_q_n4 cap_cmim w=1.14u l=9.12u
xswitch_q_n4 bank_q_n4 trim4 return_q vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcbank_q_p3 q_p bank_q_p3 cap_cmim w=1.14u l=4.56u
xswitch_q_p3 bank_q_p3 trim3 return_q vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_q_n3 q_n bank_q_n3 cap_cmim w=1.14u l=4.56u
xswitch_q_n3 bank_q_n3 trim3 return_q vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_q_p2 q_p bank_q_p2 cap_cmim w=1.14u l=2.28u
xswitch_q_p2 bank_q_p2 trim2 return_q vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcbank_q_n2 q_n bank_q_n2 cap_cmim w=1.14u l=2.28u
xswitch_q_n2 bank_q_n2 trim2 return_q vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcbank_q_p1 q_p bank_q_p1 cap_cmim w=1.14u l=1.14u
xswitch_q_p1 bank_q_p1 trim1 return_q vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcbank_q_n1 q_n bank_q_n1 cap_cmim w=1.14u l=1.14u
xswitch_q_n1 bank_q_n1 trim1 return_q vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcbank_q_p0 q_p bank_q_p0 cap_cmim w=1.14u l=1.14u
xcshunt_q_p0 bank_q_p0 vss cap_cmim w=1.14u l=1.14u
xswitch_q_p0 bank_q_p0 trim0 return_q vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcbank_q_n0 q_n bank_q_n0 cap_cmim w=1.14u l=1.14u
xcshunt_q_n0 bank_q_n0 vss cap_cmim w=1.14u l=1.14u
xswitch_q_n0 bank_q_n0 trim0 return_q vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimate, 0.5 fF a pin
cw_tank_p tank_p vss 1f
cw_clock_p clock_p vss 2f
cw_tank_n tank_n vss 1f
cw_clock_n clock_n vss 2f
cw_vb_cm vb_cm vss 1f
cw_ib_qdiv ib_qdiv vss 2f
cw_master_track master_track vss 1.5f
cw_master_hold master_hold vss 1.5f
cw_i_n i_n vss 5f
cw_q_n q_n vss 5f
cw_i_p i_p vss 5f
cw_q_p q_p vss 5f
cw_vdd vdd vss 3f
cw_slave_track slave_track vss 1.5f
cw_slave_hold slave_hold vss 1.5f
cw_return_q return_q vss 7f
cw_trim5 trim5 vss 1f
cw_return_i return_i vss 6f
cw_bank_i_p4 bank_i_p4 vss 1f
cw_trim4 trim4 vss 2f
cw_bank_i_n4 bank_i_n4 vss 1f
cw_bank_i_p3 bank_i_p3 vss 1f
cw_trim3 trim3 vss 2f
cw_bank_i_n3 bank_i_n3 vss 1f
cw_bank_i_p2 bank_i_p2 vss 1f
cw_trim2 trim2 vss 2f
cw_bank_i_n2 bank_i_n2 vss 1f
cw_bank_i_p1 bank_i_p1 vss 1f
cw_trim1 trim1 vss 2f
cw_bank_i_n1 bank_i_n1 vss 1f
cw_bank_i_p0 bank_i_p0 vss 1.5f
cw_trim0 trim0 vss 2f
cw_bank_i_n0 bank_i_n0 vss 1.5f
cw_bank_q_p4 bank_q_p4 vss 1f
cw_bank_q_n4 bank_q_n4 vss 1f
cw_bank_q_p3 bank_q_p3 vss 1f
cw_bank_q_n3 bank_q_n3 vss 1f
cw_bank_q_p2 bank_q_p2 vss 1f
cw_bank_q_n2 bank_q_n2 vss 1f
cw_bank_q_p1 bank_q_p1 vss 1f
cw_bank_q_n1 bank_q_n1 vss 1f
cw_bank_q_p0 bank_q_p0 vss 1.5f
cw_bank_q_n0 bank_q_n0 vss 1.5f
.ends

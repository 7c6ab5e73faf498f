* CML quadrature divide-by-2, pre-drivers and skew trim
.subckt qdiv tank_p tank_n i_p i_n q_p q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv vb_pre_i vb_pre_q vdd vss

* clock coupling from the tank
* 5.5u square: 25.6 fF on each tank node, 0.47 of the tank swing at the gates
xcclock_p tank_p clock_p cap_cmim w=5.5u l=5.5u
xcclock_n tank_n clock_n cap_cmim w=5.5u l=5.5u
* The clock devices are the latch tails, so their gates are biased from the
* mirror diode. Dropping a separate tail gives the two-high stack its
* headroom at 1.14 V.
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
xmaster_in_p latch_i_n latch_q_n master_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmaster_in_n latch_i_p latch_q_p master_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmaster_cross_p latch_i_n latch_i_p master_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
xmaster_cross_n latch_i_p latch_i_n master_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
* 250 ohm loads: common mode near vdd - 0.3 V
xrload_i_p vdd latch_i_p vss rppd w=2u l=1.8u
xrload_i_n vdd latch_i_n vss rppd w=2u l=1.8u

* slave latch, tracks while tank_n is high, gives Q
xslave_track slave_track clock_n vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xslave_hold slave_hold clock_p vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xslave_in_p latch_q_n latch_i_p slave_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xslave_in_n latch_q_p latch_i_n slave_track vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xslave_cross_p latch_q_n latch_q_p slave_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
xslave_cross_n latch_q_p latch_q_n slave_hold vss sg13_lv_nmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
xrload_q_p vdd latch_q_p vss rppd w=2u l=1.8u
xrload_q_n vdd latch_q_n vss rppd w=2u l=1.8u

* pre-drivers
* A delay added after the latches is not followed by the slave, so the trim
* banks load these outputs and not the latch nodes.
* 24u tails: about 1.75 mA each from the mirror diode
* Their gates come back from the bias block, which passes ib_qdiv to both at
* half rate and turns the Q tail off at quarter rate, where q_p and q_n drive
* nothing that reaches the lanes.
xpre_tail_i pre_tail_i vb_pre_i vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpre_tail_q pre_tail_q vb_pre_q vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* 16u pairs: 8u ones needed so much Vgs at slow that the tail fell into
* triode and the node swung only 0.6 Vppd
xpre_i_p i_n latch_i_p pre_tail_i vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpre_i_n i_p latch_i_n pre_tail_i vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpre_q_p q_n latch_q_p pre_tail_q vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpre_q_n q_p latch_q_n pre_tail_q vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 250 ohm loads: 0.45 V a side, and the node's pole stays above 4.4 GHz
* with the whole bank on (about 140 fF a side with obuf, div2 and wire)
xrpre_i_p vdd i_p vss rppd w=2u l=1.8u
xrpre_i_n vdd i_n vss rppd w=2u l=1.8u
xrpre_q_p vdd q_p vss rppd w=2u l=1.8u
xrpre_q_n vdd q_n vss rppd w=2u l=1.8u

* bank select
* Each bit reaches the switches of the chosen bank through a transmission
* gate, and a pull-down holds the other bank's switches off. Both banks'
* switches then return to vss and sit alike when off. Raising the return
* line of the unused bank instead let its switch drains float up, which
* lowered that bank's junction capacitance and shifted the skew by 0.1
* degree whenever trim5 changed.
* 0.5u/1u devices: they only charge switch gates, which are static
xselect_n select_b trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xselect_p select_b trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass_i_n4 trim4 select_b drive_i4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p4 trim4 trim5 drive_i4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i4 drive_i4 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n4 trim4 trim5 drive_q4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p4 trim4 select_b drive_q4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q4 drive_q4 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n3 trim3 select_b drive_i3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p3 trim3 trim5 drive_i3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i3 drive_i3 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n3 trim3 trim5 drive_q3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p3 trim3 select_b drive_q3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q3 drive_q3 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n2 trim2 select_b drive_i2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p2 trim2 trim5 drive_i2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i2 drive_i2 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n2 trim2 trim5 drive_q2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p2 trim2 select_b drive_q2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q2 drive_q2 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n1 trim1 select_b drive_i1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p1 trim1 trim5 drive_i1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i1 drive_i1 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n1 trim1 trim5 drive_q1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p1 trim1 select_b drive_q1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q1 drive_q1 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n0 trim0 select_b drive_i0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p0 trim0 trim5 drive_i0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i0 drive_i0 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n0 trim0 trim5 drive_q0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p0 trim0 select_b drive_q0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q0 drive_q0 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim bank, I side
* Bit 0 is a 2.9 fF cmim whose lower plate also has a near-minimum cmim to
* vss, which leaves an on-minus-off step of about 1.15 fF at 4 GHz, and bit 1
* is two such units. Bits 2 to 4 are single cmims sized from the measured
* steps for 4.6, 9.1 and 18.2 fF, with switches scaled with them, so that the
* carries from code 7 to 8 and 15 to 16 stay near one step.
* The shunts are 1.15u long, not 1.14u, because a 1.14u square is under the
* kit's least MIM area of 1.3 um2 (MIM.f) and cannot be drawn.
xcbank_i_p4 i_p bank_i_p4 cap_cmim w=1.14u l=13.5u
xswitch_i_p4 bank_i_p4 drive_i4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcbank_i_n4 i_n bank_i_n4 cap_cmim w=1.14u l=13.5u
xswitch_i_n4 bank_i_n4 drive_i4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcbank_i_p3 i_p bank_i_p3 cap_cmim w=1.14u l=6.9u
xswitch_i_p3 bank_i_p3 drive_i3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xcbank_i_n3 i_n bank_i_n3 cap_cmim w=1.14u l=6.9u
xswitch_i_n3 bank_i_n3 drive_i3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xcbank_i_p2 i_p bank_i_p2 cap_cmim w=1.14u l=3.85u
xswitch_i_p2 bank_i_p2 drive_i2 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_i_n2 i_n bank_i_n2 cap_cmim w=1.14u l=3.85u
xswitch_i_n2 bank_i_n2 drive_i2 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_i_p1a i_p bank_i_p1 cap_cmim w=1.14u l=1.6u
xcbank_i_p1b i_p bank_i_p1 cap_cmim w=1.14u l=1.6u
xcshunt_i_p1a bank_i_p1 vss cap_cmim w=1.14u l=1.15u
xcshunt_i_p1b bank_i_p1 vss cap_cmim w=1.14u l=1.15u
xswitch_i_p1 bank_i_p1 drive_i1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xcbank_i_n1a i_n bank_i_n1 cap_cmim w=1.14u l=1.6u
xcbank_i_n1b i_n bank_i_n1 cap_cmim w=1.14u l=1.6u
xcshunt_i_n1a bank_i_n1 vss cap_cmim w=1.14u l=1.15u
xcshunt_i_n1b bank_i_n1 vss cap_cmim w=1.14u l=1.15u
xswitch_i_n1 bank_i_n1 drive_i1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xcbank_i_p0 i_p bank_i_p0 cap_cmim w=1.14u l=1.6u
xcshunt_i_p0 bank_i_p0 vss cap_cmim w=1.14u l=1.15u
xswitch_i_p0 bank_i_p0 drive_i0 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcbank_i_n0 i_n bank_i_n0 cap_cmim w=1.14u l=1.6u
xcshunt_i_n0 bank_i_n0 vss cap_cmim w=1.14u l=1.15u
xswitch_i_n0 bank_i_n0 drive_i0 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* trim bank, Q side
* shunts 1.15u long, as on the I side
xcbank_q_p4 q_p bank_q_p4 cap_cmim w=1.14u l=13.5u
xswitch_q_p4 bank_q_p4 drive_q4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcbank_q_n4 q_n bank_q_n4 cap_cmim w=1.14u l=13.5u
xswitch_q_n4 bank_q_n4 drive_q4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcbank_q_p3 q_p bank_q_p3 cap_cmim w=1.14u l=6.9u
xswitch_q_p3 bank_q_p3 drive_q3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xcbank_q_n3 q_n bank_q_n3 cap_cmim w=1.14u l=6.9u
xswitch_q_n3 bank_q_n3 drive_q3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xcbank_q_p2 q_p bank_q_p2 cap_cmim w=1.14u l=3.85u
xswitch_q_p2 bank_q_p2 drive_q2 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_q_n2 q_n bank_q_n2 cap_cmim w=1.14u l=3.85u
xswitch_q_n2 bank_q_n2 drive_q2 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcbank_q_p1a q_p bank_q_p1 cap_cmim w=1.14u l=1.6u
xcbank_q_p1b q_p bank_q_p1 cap_cmim w=1.14u l=1.6u
xcshunt_q_p1a bank_q_p1 vss cap_cmim w=1.14u l=1.15u
xcshunt_q_p1b bank_q_p1 vss cap_cmim w=1.14u l=1.15u
xswitch_q_p1 bank_q_p1 drive_q1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xcbank_q_n1a q_n bank_q_n1 cap_cmim w=1.14u l=1.6u
xcbank_q_n1b q_n bank_q_n1 cap_cmim w=1.14u l=1.6u
xcshunt_q_n1a bank_q_n1 vss cap_cmim w=1.14u l=1.15u
xcshunt_q_n1b bank_q_n1 vss cap_cmim w=1.14u l=1.15u
xswitch_q_n1 bank_q_n1 drive_q1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xcbank_q_p0 q_p bank_q_p0 cap_cmim w=1.14u l=1.6u
xcshunt_q_p0 bank_q_p0 vss cap_cmim w=1.14u l=1.15u
xswitch_q_p0 bank_q_p0 drive_q0 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcbank_q_n0 q_n bank_q_n0 cap_cmim w=1.14u l=1.6u
xcshunt_q_n0 bank_q_n0 vss cap_cmim w=1.14u l=1.15u
xswitch_q_n0 bank_q_n0 drive_q0 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
.ends

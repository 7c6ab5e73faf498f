* quarter-rate CML pre-drivers and skew trim
.subckt qpre in_i_p in_i_n in_q_p in_q_n i_p i_n q_p q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss

* rate switch
* The tail gates follow ib_div2 only at quarter rate. At half rate the
* pull-down holds them at vss and the pre-drivers draw nothing.
xrate_n rate_b rate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrate_p rate_b rate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n tail_gate rate ib_div2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_p tail_gate rate_b ib_div2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_off tail_gate rate_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pre-drivers
* 580u/0.5u tails: 29 times div2's diode, 1.75 mA at typical, tracking the
* swing reference
xtail_i tail_i tail_gate vss vss sg13_lv_nmos w=580u l=0.5u ng=58 as=113.2p ad=110.2p ps=622.64u pd=602.04u
xtail_q tail_q tail_gate vss vss sg13_lv_nmos w=580u l=0.5u ng=58 as=113.2p ad=110.2p ps=622.64u pd=602.04u
* 16u pairs, as in qdiv's pre-drivers
xpair_i_p i_n in_i_p tail_i vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpair_i_n i_p in_i_n tail_i vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpair_q_p q_n in_q_p tail_q vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpair_q_n q_p in_q_n tail_q vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 330 ohm loads: at 250 ohm the chain from div2's latches, partly steered at
* every stage at ss and 1.14 V, left under 600 mVppd at the lanes once
* obuf took this node through its coupling capacitors
xload_i_p vdd i_p vss rppd w=2u l=2.4u
xload_i_n vdd i_n vss rppd w=2u l=2.4u
xload_q_p vdd q_p vss rppd w=2u l=2.4u
xload_q_n vdd q_n vss rppd w=2u l=2.4u

* bank select
* As in qdiv: each bit reaches the chosen bank through a transmission gate,
* and a pull-down holds the other bank's switches off, so both banks sit
* alike when off.
xselect_n select_b qtrim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xselect_p select_b qtrim5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass_i_n4 qtrim4 select_b drive_i4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p4 qtrim4 qtrim5 drive_i4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i4 drive_i4 qtrim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n4 qtrim4 qtrim5 drive_q4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p4 qtrim4 select_b drive_q4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q4 drive_q4 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n3 qtrim3 select_b drive_i3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p3 qtrim3 qtrim5 drive_i3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i3 drive_i3 qtrim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n3 qtrim3 qtrim5 drive_q3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p3 qtrim3 select_b drive_q3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q3 drive_q3 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n2 qtrim2 select_b drive_i2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p2 qtrim2 qtrim5 drive_i2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i2 drive_i2 qtrim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n2 qtrim2 qtrim5 drive_q2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p2 qtrim2 select_b drive_q2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q2 drive_q2 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n1 qtrim1 select_b drive_i1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p1 qtrim1 qtrim5 drive_i1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i1 drive_i1 qtrim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n1 qtrim1 qtrim5 drive_q1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p1 qtrim1 select_b drive_q1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q1 drive_q1 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_n0 qtrim0 select_b drive_i0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_i_p0 qtrim0 qtrim5 drive_i0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_i0 drive_i0 qtrim5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_n0 qtrim0 qtrim5 drive_q0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_q_p0 qtrim0 select_b drive_q0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_q0 drive_q0 select_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim bank, I side
* The unit comes from wR/(1 + (wRC)^2) at 2 GHz on this node: bit 0 is a
* 2.1u cmim over a 1.5u shunt, and bit 1 two of them. Bits 2 to 4 are single
* cmims, weighted up a little since binary ones gave 0.22 degree a code
* against bit 0's 0.28. With the 330 ohm loads every cap was cut to 0.94,
* which holds the slow corner's step under 0.35 degree and leaves the fast
* corner's range above 6.
xcbank_i_p4 i_p bank_i_p4 cap_cmim w=1.14u l=20.5u
xswitch_i_p4 bank_i_p4 drive_i4 vss vss sg13_lv_nmos w=15.4u l=0.13u ng=2 as=5.236p ad=2.926p ps=32.16u pd=16.16u
xcbank_i_n4 i_n bank_i_n4 cap_cmim w=1.14u l=20.5u
xswitch_i_n4 bank_i_n4 drive_i4 vss vss sg13_lv_nmos w=15.4u l=0.13u ng=2 as=5.236p ad=2.926p ps=32.16u pd=16.16u
xcbank_i_p3 i_p bank_i_p3 cap_cmim w=1.14u l=10.5u
xswitch_i_p3 bank_i_p3 drive_i3 vss vss sg13_lv_nmos w=7.7u l=0.13u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u
xcbank_i_n3 i_n bank_i_n3 cap_cmim w=1.14u l=10.5u
xswitch_i_n3 bank_i_n3 drive_i3 vss vss sg13_lv_nmos w=7.7u l=0.13u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u
xcbank_i_p2 i_p bank_i_p2 cap_cmim w=1.14u l=5.8u
xswitch_i_p2 bank_i_p2 drive_i2 vss vss sg13_lv_nmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u
xcbank_i_n2 i_n bank_i_n2 cap_cmim w=1.14u l=5.8u
xswitch_i_n2 bank_i_n2 drive_i2 vss vss sg13_lv_nmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u
xcbank_i_p1a i_p bank_i_p1 cap_cmim w=1.14u l=2.1u
xcbank_i_p1b i_p bank_i_p1 cap_cmim w=1.14u l=2.1u
xcshunt_i_p1a bank_i_p1 vss cap_cmim w=1.14u l=1.5u
xcshunt_i_p1b bank_i_p1 vss cap_cmim w=1.14u l=1.5u
xswitch_i_p1 bank_i_p1 drive_i1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbank_i_n1a i_n bank_i_n1 cap_cmim w=1.14u l=2.1u
xcbank_i_n1b i_n bank_i_n1 cap_cmim w=1.14u l=2.1u
xcshunt_i_n1a bank_i_n1 vss cap_cmim w=1.14u l=1.5u
xcshunt_i_n1b bank_i_n1 vss cap_cmim w=1.14u l=1.5u
xswitch_i_n1 bank_i_n1 drive_i1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbank_i_p0 i_p bank_i_p0 cap_cmim w=1.14u l=2.1u
xcshunt_i_p0 bank_i_p0 vss cap_cmim w=1.14u l=1.5u
xswitch_i_p0 bank_i_p0 drive_i0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbank_i_n0 i_n bank_i_n0 cap_cmim w=1.14u l=2.1u
xcshunt_i_n0 bank_i_n0 vss cap_cmim w=1.14u l=1.5u
xswitch_i_n0 bank_i_n0 drive_i0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim bank, Q side
xcbank_q_p4 q_p bank_q_p4 cap_cmim w=1.14u l=20.5u
xswitch_q_p4 bank_q_p4 drive_q4 vss vss sg13_lv_nmos w=15.4u l=0.13u ng=2 as=5.236p ad=2.926p ps=32.16u pd=16.16u
xcbank_q_n4 q_n bank_q_n4 cap_cmim w=1.14u l=20.5u
xswitch_q_n4 bank_q_n4 drive_q4 vss vss sg13_lv_nmos w=15.4u l=0.13u ng=2 as=5.236p ad=2.926p ps=32.16u pd=16.16u
xcbank_q_p3 q_p bank_q_p3 cap_cmim w=1.14u l=10.5u
xswitch_q_p3 bank_q_p3 drive_q3 vss vss sg13_lv_nmos w=7.7u l=0.13u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u
xcbank_q_n3 q_n bank_q_n3 cap_cmim w=1.14u l=10.5u
xswitch_q_n3 bank_q_n3 drive_q3 vss vss sg13_lv_nmos w=7.7u l=0.13u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u
xcbank_q_p2 q_p bank_q_p2 cap_cmim w=1.14u l=5.8u
xswitch_q_p2 bank_q_p2 drive_q2 vss vss sg13_lv_nmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u
xcbank_q_n2 q_n bank_q_n2 cap_cmim w=1.14u l=5.8u
xswitch_q_n2 bank_q_n2 drive_q2 vss vss sg13_lv_nmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u
xcbank_q_p1a q_p bank_q_p1 cap_cmim w=1.14u l=2.1u
xcbank_q_p1b q_p bank_q_p1 cap_cmim w=1.14u l=2.1u
xcshunt_q_p1a bank_q_p1 vss cap_cmim w=1.14u l=1.5u
xcshunt_q_p1b bank_q_p1 vss cap_cmim w=1.14u l=1.5u
xswitch_q_p1 bank_q_p1 drive_q1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbank_q_n1a q_n bank_q_n1 cap_cmim w=1.14u l=2.1u
xcbank_q_n1b q_n bank_q_n1 cap_cmim w=1.14u l=2.1u
xcshunt_q_n1a bank_q_n1 vss cap_cmim w=1.14u l=1.5u
xcshunt_q_n1b bank_q_n1 vss cap_cmim w=1.14u l=1.5u
xswitch_q_n1 bank_q_n1 drive_q1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbank_q_p0 q_p bank_q_p0 cap_cmim w=1.14u l=2.1u
xcshunt_q_p0 bank_q_p0 vss cap_cmim w=1.14u l=1.5u
xswitch_q_p0 bank_q_p0 drive_q0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbank_q_n0 q_n bank_q_n0 cap_cmim w=1.14u l=2.1u
xcshunt_q_n0 bank_q_n0 vss cap_cmim w=1.14u l=1.5u
xswitch_q_n0 bank_q_n0 drive_q0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
cw_in_i_p in_i_p vss 1f
cw_in_i_n in_i_n vss 1f
cw_in_q_p in_q_p vss 1f
cw_in_q_n in_q_n vss 1f
cw_i_p i_p vss 2f
cw_i_n i_n vss 2f
cw_q_p q_p vss 2f
cw_q_n q_n vss 2f
cw_rate rate vss 1f
cw_rate_b rate_b vss 1f
cw_tail_gate tail_gate vss 2f
cw_tail_i tail_i vss 2f
cw_tail_q tail_q vss 2f
cw_ib_div2 ib_div2 vss 1f
cw_vdd vdd vss 3f
.ends

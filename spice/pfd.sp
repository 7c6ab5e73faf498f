* phase-frequency detector
.subckt pfd ref_buf fb up dn vdd vss

* reference flip-flop, precharge stage
* 1.2u stack: recharges up_precharge well inside the 2 ns clock-low phase
xp_up_reset up_stack_p reset vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp_up_clock up_precharge ref_buf up_stack_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1u: fast discharge, part of the reset loop
xn_up_reset up_precharge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference flip-flop, hold stage
* 2u pull-up: fast up_hold rise on reset, part of the reset loop
xp_up_hold up_hold up_precharge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.6u stack: sets only the clock-to-up latency, common to both sides
xn_up_clock up_hold ref_buf up_stack_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_up_hold up_stack_n up_precharge vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* feedback flip-flop, precharge stage
xp_dn_reset dn_stack_p reset vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp_dn_clock dn_precharge fb dn_stack_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn_dn_reset dn_precharge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback flip-flop, hold stage
xp_dn_hold dn_hold dn_precharge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_dn_clock dn_hold fb dn_stack_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_dn_hold dn_stack_n dn_precharge vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* up driver
* The pump inputs load up with about 29 fF and dn with 21 fF. A single
* inverter on the hold node gave runt pulses there, because the reset loop
* ends the pulse before the output reaches the rail. A tapered chain keeps
* the hold node lightly loaded and gives full-rail pulses with 50 to 60 ps
* edges (10 to 90 %) at the pump.
* 1u/0.5u, 2u/1u, 4u/2u: fan-out of about three per stage
xp_up_drive1 up_drive1 up_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_up_drive1 up_drive1 up_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_up_drive2 up_drive2 up_drive1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_up_drive2 up_drive2 up_drive1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_up_out up up_drive2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_up_out up up_drive2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dn driver
xp_dn_drive1 dn_drive1 dn_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_dn_drive1 dn_drive1 dn_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_dn_drive2 dn_drive2 dn_drive1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_dn_drive2 dn_drive2 dn_drive1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_dn_out dn dn_drive2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_dn_out dn dn_drive2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset gate
* A NOR of the two hold nodes forms up AND dn. The loop through this gate and
* the two flip-flop stages sets the pulse width at the pump (165 ps typ,
* 118 ps fast), so no extra delay inverters are placed.
* 1.6u stack: the slow edge of the gate, it starts the reset
xp_reset_up reset_stack up_hold vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp_reset_dn reset dn_hold reset_stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* 0.3u: small load on the hold nodes, the falling edge is not critical
xn_reset_up reset up_hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_reset_dn reset dn_hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimate
cw_ref_buf ref_buf vss 1f
cw_fb fb vss 1f
cw_up up vss 1f
cw_dn dn vss 1f
cw_reset reset vss 3.5f
cw_reset_stack reset_stack vss 1f
cw_up_stack_p up_stack_p vss 1f
cw_up_precharge up_precharge vss 2f
cw_up_hold up_hold vss 3f
cw_up_stack_n up_stack_n vss 1f
cw_dn_stack_p dn_stack_p vss 1f
cw_dn_precharge dn_precharge vss 2f
cw_dn_hold dn_hold vss 3f
cw_dn_stack_n dn_stack_n vss 1f
cw_up_drive1 up_drive1 vss 2f
cw_up_drive2 up_drive2 vss 2f
cw_dn_drive1 dn_drive1 vss 2f
cw_dn_drive2 dn_drive2 vss 2f
.ends

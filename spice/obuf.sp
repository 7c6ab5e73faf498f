* CML output buffer, one 4 mA stage with a half-rate and a quarter-rate input pair
.subckt obuf in_p in_n quarter_p quarter_n out_p out_n rate ib_obuf vdd vss

* rate select
* Both select lines are driven here, so each cascode gate sits on a local
* inverter whatever drives rate at the top.
xselect_half_n select_half rate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_half_p select_half rate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_quarter_n select_quarter select_half vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_quarter_p select_quarter select_half vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail mirror
* 12u/0.5u fingers: low Vdsat, the 4 mA tail sees under 0.25 V at slow
* The tail runs at a lower Vds than the diode, so it is ratioed 88 rather
* than 80 to land near 4 mA at typical.
xdiode ib_obuf ib_obuf vss vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* tail gate switches
* The idle tail's gate is cut from the diode and pulled to vss. Its pair's
* sources then float up, and the idle gates do not load the pre-drivers with
* a full channel.
xgate_half_n gate_half select_half ib_obuf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_half_p gate_half select_quarter ib_obuf vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_half_off gate_half select_quarter vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_quarter_n gate_quarter select_quarter ib_obuf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_quarter_p gate_quarter select_half ib_obuf vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_quarter_off gate_quarter select_half vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tails
xtail_half tail_half gate_half vss vss sg13_lv_nmos w=1056u l=0.5u ng=88 as=204.2p ad=200.6p ps=1114u pd=1089u
xtail_quarter tail_quarter gate_quarter vss vss sg13_lv_nmos w=1056u l=0.5u ng=88 as=204.2p ad=200.6p ps=1114u pd=1089u

* half-rate pair
* 27u/0.13u: the cascode takes the Miller part of Cgd off the pre-driver, so
* 27u loads qdiv's trimmed node with 48 fF differential at 3.92 GHz and
* typical, against 46 fF for a 24u pair without a cascode. The pair sits in
* triode at the top of each swing, and the extra width holds the tail node,
* and with it the tail's headroom, within 3 mV of a 24u pair's at slow and at
* ss, 125 C, 1.14 V with bcs passives.
xhalf_p half_n in_p tail_half vss sg13_lv_nmos w=27u l=0.13u ng=4 as=7.155p ad=5.13p ps=42.62u pd=28.52u
xhalf_n half_p in_n tail_half vss sg13_lv_nmos w=27u l=0.13u ng=4 as=7.155p ad=5.13p ps=42.62u pd=28.52u

* quarter-rate input coupling
* The quarter chain from div2's latches through qpre is near sinusoidal at
* 2 GHz, so its offsets show up as duty error, 1.4 % rms over mismatch at
* typical and 2.2 % at slow when DC-coupled. The coupling removes their sum.
* 14u square cmim, about 0.3 pF against the pair's gates
xcouple_p quarter_p quarter_gate_p cap_cmim w=14u l=14u
xcouple_n quarter_n quarter_gate_n cap_cmim w=14u l=14u
* 10k: 2.6k took a tenth of qpre's swing at 2 GHz, and the corner of about
* 3.5 ns settles within 20 ns of a rate change
xgate_bias_p quarter_gate_p quarter_common vss rppd w=0.5u l=19u
xgate_bias_n quarter_gate_n quarter_common vss rppd w=0.5u l=19u
* 10k each side: the centre tap loads qpre by 20k differential
xtap_p quarter_p quarter_common vss rppd w=0.5u l=19u
xtap_n quarter_n quarter_common vss rppd w=0.5u l=19u

* quarter-rate pair
* 40u: the gates get only part of qpre's swing, which ss and 1.14 V leave
* partly steered, and 27u put 600 mVppd on the lanes there
xquarter_p quarter_drain_n quarter_gate_p tail_quarter vss sg13_lv_nmos w=40u l=0.13u ng=6 as=9.6p ad=7.6p ps=56.2u pd=42.28u
xquarter_n quarter_drain_p quarter_gate_n tail_quarter vss sg13_lv_nmos w=40u l=0.13u ng=6 as=9.6p ad=7.6p ps=56.2u pd=42.28u

* cascodes
* The idle pair's cascode is off, so the 4 GHz that qdiv keeps on the
* half-rate gates at quarter rate does not reach the lanes through Cgd.
* 96u half-rate cascode: its Vgs at the gate's vdd sets the pair's drain, and
* narrower ones starve the pair at ss, 125 C and 1.14 V. Wider ones cost
* more swing in drain capacitance on the lane lines than they give back.
xcascode_half_p out_n select_half half_n vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xcascode_half_n out_p select_half half_p vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
* 48u quarter-rate cascode: at 2 GHz the pole matters less, and its drain
* hangs idle on the lane lines at half rate
xcascode_quarter_p out_n select_quarter quarter_drain_n vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xcascode_quarter_n out_p select_quarter quarter_drain_p vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* 132 ohm loads
* Raised from 100 ohm to win back the swing that the cascode's headroom and
* drain capacitance take. The common mode falls to about vdd - 0.35 V at
* typical, which the AC-coupled detector and the lane loads accept.
xload_p vdd out_p vss rppd w=8u l=3.8u
xload_n vdd out_n vss rppd w=8u l=3.8u

* wire estimate
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_quarter_p quarter_p vss 1f
cw_quarter_n quarter_n vss 1f
cw_ib_obuf ib_obuf vss 1f
cw_tail_half tail_half vss 1.5f
cw_tail_quarter tail_quarter vss 1.5f
cw_out_p out_p vss 1.5f
cw_out_n out_n vss 1.5f
cw_vdd vdd vss 1.5f
cw_quarter_gate_p quarter_gate_p vss 1.5f
cw_quarter_gate_n quarter_gate_n vss 1.5f
cw_quarter_common quarter_common vss 2f
.ends

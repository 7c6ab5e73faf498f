* startup: behavioural loop around dq_ctrl, from reset release to lock with the trim done

* reference and controller clock
vsource source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {high_time} {period})
rsource source ref {source_impedance}
cref ref 0 {input_load}
aref [ref] [ref_d] clock_bridge
.model clock_bridge adc_bridge(in_low={half_vdd} in_high={half_vdd} rise_delay=1e-15 fall_delay=1e-15)
aclk ref_d clk half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={gate} fall_delay={gate})
aclk_b clk clk_b inverter
.model inverter d_inverter(rise_delay={gate} fall_delay={gate})

* reset, released once the bias is up
vreset reset 0 pwl(0 0 {release} 0 {release_end} {vdd})
areset [reset] [rst_n] clock_bridge

* register port reads STATUS
apull one high_tie
atie_low zero low_tie
.model high_tie d_pullup(load=1e-15)
.model low_tie d_pulldown(load=1e-15)

* rate change
* Once start-up is done, CTRL is written for one clk cycle, from a falling
* clk edge to the next, with rate set and the reset values of the other
* fields. Before that the port reads STATUS.
adone [done] [done_d] unit_bridge
.model unit_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-15 fall_delay=1e-15)
aseen one done_d NULL NULL seen NULL flop_plain
aarmed seen clk_b NULL NULL armed NULL flop_plain
awritten armed clk_b NULL NULL written NULL flop_plain
awritten_b written written_b inverter
awrite [armed written_b] we both_plain
.model both_plain d_and(rise_delay={gate} fall_delay={gate})
aread we read inverter

* lock's fall after the write
alock_b lock lock_b inverter
afell armed lock_b NULL NULL fell NULL flop_plain

* controller
* The input vector's nodes run from inputs[17] down to inputs[0], and the
* output word's from bit 43 down to bit 0.
actrl [zero zero one one one zero zero zero zero zero read we high low dec fb rst_n clk]
+ [rate qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 xofs4 xofs3 xofs2 xofs1 xofs0 swap
+ state3 state2 state1 state0 err_trim err_band lol locked err lock pd qed_en narrow ofs4 ofs3 ofs2 ofs1 ofs0
+ short chop hold trim5 trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0] controller
.model controller d_cosim simulation="ivlng" sim_args=["{controller}"] delay={gate}

* codes to the analog side, 0 to 1 V
abits [band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 ofs4 ofs3 ofs2 ofs1 ofs0
+ xofs4 xofs3 xofs2 xofs1 xofs0 hold short chop swap narrow lock state3 state2 state1 state0
+ rate qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 we fell]
+ [a_band3 a_band2 a_band1 a_band0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_ofs4 a_ofs3 a_ofs2 a_ofs1 a_ofs0
+ a_xofs4 a_xofs3 a_xofs2 a_xofs1 a_xofs0 a_hold a_short a_chop a_swap a_narrow a_lock a_state3 a_state2 a_state1
+ a_state0 a_rate a_qtrim5 a_qtrim4 a_qtrim3 a_qtrim2 a_qtrim1 a_qtrim0 a_we a_fell] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={code_edge} t_fall={code_edge})

* stop conditions
* done is lock with the state at tracking (7), where the trim is over.
bdone done 0 v = v(a_lock) * (1 - v(a_state3)) * v(a_state2) * v(a_state1) * v(a_state0)
* again is done once more at quarter rate, after lock has fallen for the
* rate change.
bagain again 0 v = v(done) * v(a_fell) * v(a_rate)
bclosed closed 0 v = (time > {release}) * (1 - v(a_hold))

* detector
aup one ref_d NULL clear up NULL flop
adn one fb NULL clear dn NULL flop
.model flop d_dff(clk_delay={detector_delay} set_delay={gate} reset_delay={gate} rise_delay={gate} fall_delay={gate})
aclear [up dn] clear both
.model both d_and(rise_delay={reset_delay} fall_delay={gate})
apulses [up dn fb] [a_up a_dn a_fb] code_bridge

* pump
* Only the difference of up and dn reaches vctrl. The fitted charge of the
* reset pulses at zero error comes in as its mean current, and hold steers
* both currents away.
bpump 0 vctrl i = (1 - v(a_hold)) * (v(a_up) * (1 - v(a_dn)) * {pump_up} - v(a_dn) * (1 - v(a_up)) * {pump_down} + {net_current})
bhold vctrl 0 i = v(a_hold) * (v(vctrl) - {vsearch}) / {hold_resistance}

* filter
rfilter vctrl n1 {resistor}
cfilter1 n1 0 {c1}
cfilter2 vctrl 0 {c2}

* varactor filter
rtune vctrl tune {tune_resistor}
ctune tune 0 {tune_capacitor}

* oscillator
* The frequency node carries each band's fitted curve in GHz, divided by
* the model's frequency scale, and the oscillator integrates it as its phase.
bindex index 0 v = 8 * v(a_band3) + 4 * v(a_band2) + 2 * v(a_band1) + v(a_band0)
bswing swing 0 v = min(max(v(tune), {vlow}), {vhigh}) - {vsearch}
bfrequency frequency 0 v = ({centre} + v(swing) * ({gain} + v(swing) * {bow})) / {scale}
noscillator frequency tank_p tank_n 0 oscillator_scaled
.model oscillator_scaled oscillator f0=0 k1=1e9 k2=0 k3=0 vmid=0 vlow=0 vhigh=100 phase0={phase0} vcm={vcm} swing={swing}

* feedback divider
* The oscillator runs at the fitted frequency over the scale, so the chain
* that follows divides by the feedback ratio over the scale.
atank [%vd(tank_p tank_n)] [tank] tank_bridge
.model tank_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
afb tank fb chain
.model chain d_fdiv(div_factor={chain_ratio} high_cycles={chain_high} i_count=0 rise_delay={chain_delay} fall_delay={chain_delay})

* vmon
* Both comparators decide on the falling edge of clk, and the controller
* reads them on the next rising edge.
bwindow_low window_low 0 v = v(vctrl) < ({low_wide} + v(a_narrow) * ({low_narrow} - {low_wide})) ? {vdd} : 0
bwindow_high window_high 0 v = v(vctrl) > ({high_wide} + v(a_narrow) * ({high_narrow} - {high_wide})) ? {vdd} : 0
awindow [window_low window_high] [below above] clock_bridge
alow below clk_b NULL NULL low NULL flop_plain
ahigh above clk_b NULL NULL high NULL flop_plain
.model flop_plain d_dff(clk_delay={gate} set_delay={gate} reset_delay={gate} rise_delay={gate} fall_delay={gate})

* quadrature path
* Nodes here are in degrees of quadrature error, 1 V a degree. The input
* swap inverts the XOR's signal and leaves its own offset, so the offset and
* the XOR-side trim come in after it, and the comparator's offset and trim
* after the chop. rate picks the lanes' source: qdiv with trim at half rate,
* the quarter pre-drivers with qtrim at quarter rate.
bcode code 0 v = (2 * v(a_trim5) - 1) * (16 * v(a_trim4) + 8 * v(a_trim3) + 4 * v(a_trim2) + 2 * v(a_trim1) + v(a_trim0))
bqcode qcode 0 v = (2 * v(a_qtrim5) - 1) * (16 * v(a_qtrim4) + 8 * v(a_qtrim3) + 4 * v(a_qtrim2) + 2 * v(a_qtrim1) + v(a_qtrim0))
bxofs xofs_code 0 v = 16 * v(a_xofs4) + 8 * v(a_xofs3) + 4 * v(a_xofs2) + 2 * v(a_xofs1) + v(a_xofs0)
bskew skew 0 v = (1 - v(a_rate)) * ({untrimmed} + {trim_step} * v(code)) + v(a_rate) * ({quarter_untrimmed} + {quarter_step} * v(qcode))
bxor xor 0 v = (1 - 2 * v(a_swap)) * v(skew) + {xor_offset} - {xofs_step} * (v(xofs_code) - 16)
raverage1 xor average1 {average_resistor}
caverage1 average1 0 {average_capacitor}
raverage2 average1 average2 {average_resistor}
caverage2 average2 0 {average_capacitor}
bcompare compare 0 v = ((1 - v(a_short)) * (1 - 2 * v(a_chop)) * v(average2) + {comparator_offset} - {ofs_step} * (16 * v(a_ofs4) + 8 * v(a_ofs3) + 4 * v(a_ofs2) + 2 * v(a_ofs1) + v(a_ofs0) - 16)) > 0 ? {vdd} : 0
adecide [compare] [decision] clock_bridge
adec decision clk_b NULL NULL dec NULL flop_plain

* start
.ic v(vctrl)={vsearch} v(n1)={vsearch} v(tune)={vsearch} v(average1)={xor_start} v(average2)={xor_start}

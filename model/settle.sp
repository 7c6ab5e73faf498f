* settle: transistor reference buffer, detector, pump and filter around the behavioural oscillator and dividers

* transistor blocks
xref_in ref ref_buf clk vdd vss ref_in
xpfd ref_buf fb up dn vdd vss pfd
xcp up dn vctrl hold vsearch ib_cp vdd vss cp
xlpf vctrl vss lpf
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_cm pd vdd vss bias
vhold hold 0 0
vpd pd 0 0

* varactor filter
* The resistor is the vco's own. The capacitor sets the fitted pole, and it
* stands for the filter's and channels' load on vctrl.
rtune vctrl tune {resistor}
ctune tune vss {capacitor}

* oscillator
noscillator tune tank_p tank_n vss oscillator_fit
.model oscillator_fit oscillator {tuning} phase0={phase0} vcm={vcm} swing={swing}

* feedback divider
* The bridge's delay is near zero, so an edge lands on the first time point
* past the crossing. The divide-by-8 stage starts at count 5, so the first fb edge
* follows the oscillator's 13th rising edge and leaves room for a reference
* edge ahead of it.
atank [%vd(tank_p tank_n)] [tank] tank_bridge
.model tank_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
aqdiv tank div_i half
adiv2 div_i d2 half
adiv8 d2 fb_logic eighth
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={stage} fall_delay={stage})
.model eighth d_fdiv(div_factor=8 high_cycles=4 i_count=5 rise_delay={stage} fall_delay={stage})
* fb's ramp has the 20 to 80 % time of div8's own edge in the divider delay run
afb [fb_logic] [fb] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={half_vdd} input_load=1e-15 t_rise={fb_edge} t_fall={fb_edge})

* start
.ic v(vctrl)={vctrl} v(xlpf.n1)={vctrl} v(tune)={vctrl}
.ic v(xpfd.up_hold)={vdd} v(xpfd.dn_hold)={vdd}

* settle: transistor reference buffer, detector, pump and filter around the behavioural oscillator and dividers

* transistor blocks
xref_in ref ref_buf clk vdd vss ref_in
xpfd ref_buf fb up dn vdd vss pfd
xcp up dn vctrl hold vsearch ib_cp vdd vss cp
xlpf vctrl vss lpf
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias
vhold hold 0 0
vpd pd 0 0
vrate rate 0 0

* varactor filter
* The resistor is the vco's own. The capacitor sets the fitted pole, and it
* stands for the filter's and channels' load on vctrl.
rtune vctrl tune {resistor}
ctune tune vss {capacitor}

* oscillator and feedback divider
* The divider chain is the oscillator's phase over the ratio, delayed by the
* fitted divider delay, so fb's edge is a smooth wave and not an event that
* waits for a time point. fb's 20 to 80 % time is that of div8's own edge in
* the divider delay run. The first fb edge follows the oscillator's 13th
* rising edge and leaves room for a reference edge ahead of it.
noscillator tune fb vss oscillator_fit
.model oscillator_fit oscillator_divider {tuning} phase0={phase0} ratio={ratio} delay={delay} first={first}
+ vdd={vdd} sharpness={sharpness}

* start
.ic v(vctrl)={vctrl} v(xlpf.n1)={vctrl} v(tune)={vctrl}
.ic v(xpfd.up_hold)={vdd} v(xpfd.dn_hold)={vdd}

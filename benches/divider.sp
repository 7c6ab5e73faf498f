* divider range with the I bank full and the quarter path on, and swing with either bank full
.include benches/lane_load.sp
.param fghz=7.8 qbank=0 quarter=1
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* tank-like drive, 0.4 V peak a side around vdd
vdrive_p drive_p vdd sin(0 0.4 {fghz*1e9} 0 0 0)
vdrive_n drive_n vdd sin(0 0.4 {fghz*1e9} 0 0 180)
rdrive_p drive_p tank_p 50
rdrive_n drive_n tank_n 50

* reference current, 50 uA from a 10 MOhm source
iiref vdd iref 50u
riref vdd iref 10meg
vpd pd 0 0

* full I bank: the heavier case, because I also clocks div2
vtrim5 trim5 0 {qbank*vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* quarter path on, its trim at 0
* The range sweep runs at quarter rate, the harder case. With this deck's
* check over two fb periods after 128 input cycles, at ss, -40 C, 1.14 V
* with wcs passives the chain
* divided at 9.2 GHz at half rate but only to 9.0 GHz at quarter rate, where
* div2's buffers load its latches. At ss, 125 C, 1.14 V with bcs passives
* both rates divided at 6.6 GHz and failed at 6.4 and 6.3 GHz. The swing
* runs stay at half rate, since they measure qdiv with a full bank.
vrate rate 0 {quarter*vdd}
vqtrim5 qtrim5 0 0
vqtrim4 qtrim4 0 0
vqtrim3 qtrim3 0 0
vqtrim2 qtrim2 0 0
vqtrim1 qtrim1 0 0
vqtrim0 qtrim0 0 0

* dividers and buffers
xqdiv tank_p tank_n div_i_p div_i_n div_q_p div_q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv vb_pre_i vb_pre_q vdd vss qdiv
xdiv2 div_i_p div_i_n div_q_p div_q_n d2 quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n rate ib_div2 vb_dummy vdd vss div2
xdiv8 d2 fb vdd vss div8
xqpre quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n quarter_i_p quarter_i_n quarter_q_p quarter_q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss qpre
xobuf_i div_i_p div_i_n quarter_i_p quarter_i_n i_p i_n rate ib_obuf_i vdd vss obuf
xobuf_q div_q_p div_q_n quarter_q_p quarter_q_n q_p q_n rate ib_obuf_q vdd vss obuf

* lane loads
xlane_i_p i_p far_i_p vss lane_load
xlane_i_n i_n far_i_n vss lane_load
xlane_q_p q_p far_q_p vss lane_load
xlane_q_n q_n far_q_n vss lane_load

* wires of the top level
cw_tank_p tank_p vss 4.5f
cw_tank_n tank_n vss 4.5f
cw_div_i_p div_i_p vss 7.5f
cw_div_i_n div_i_n vss 7.5f
cw_div_q_p div_q_p vss 7.5f
cw_div_q_n div_q_n vss 7.5f
cw_quarter_buf_i_p quarter_buf_i_p vss 4.5f
cw_quarter_buf_i_n quarter_buf_i_n vss 4.5f
cw_quarter_buf_q_p quarter_buf_q_p vss 4.5f
cw_quarter_buf_q_n quarter_buf_q_n vss 4.5f
cw_quarter_i_p quarter_i_p vss 7.5f
cw_quarter_i_n quarter_i_n vss 7.5f
cw_quarter_q_p quarter_q_p vss 7.5f
cw_quarter_q_n quarter_q_n vss 7.5f
cw_d2 d2 vss 3f
cw_fb fb vss 22.5f

* bias lines as in the top: 100 um of wire each, and the mirror diodes of the
* pump, the oscillator tail and the detector on the lines that no block here takes
cw_ib_cp ib_cp vss 15f
cw_ib_vco ib_vco vss 15f
cw_ib_qdiv ib_qdiv vss 15f
cw_ib_div2 ib_div2 vss 15f
cw_ib_qed ib_qed vss 15f
cw_ib_obuf_i ib_obuf_i vss 15f
cw_ib_obuf_q ib_obuf_q vss 15f
cw_vsearch vsearch vss 15f
cw_vb_var1 vb_var1 vss 15f
cw_vb_var2 vb_var2 vss 15f
cw_vb_var3 vb_var3 vss 15f
xload_cp ib_cp ib_cp vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xload_vco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_qed ib_qed ib_qed vss vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bias block last, so that the other blocks keep their mismatch draws
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias

* Both CML dividers are symmetric, so a balanced start would never toggle.
* These start values only tip each latch to one side. Q is set too, because
* with only I and div2 held the operating point did not converge at fast.
.ic v(xqdiv.latch_i_p)=1.0 v(xqdiv.latch_i_n)=0.8 v(xqdiv.latch_q_p)=1.0 v(xqdiv.latch_q_n)=0.8
+ v(xdiv2.master_p)=1.0 v(xdiv2.master_n)=0.8

.control
set num_threads=1

* A point passes when fb repeats exactly after 32 input cycles over four fb
* periods and makes exactly four rising edges in them. Start-up gets 48 cycles.
* The sweep starts in the lock range at 7.8 GHz, walks up to the row's
* 8.8 GHz and one 0.4 GHz step past it, then down to the row's 7.0 GHz and
* one step past it, and stops each direction at its first failing point.
* The figures are the last passing points of that grid, so they show at
* most one step of margin. The points that the sweep once took further out,
* 9.6, 7.4 and 6.2 GHz, took a third of the bench's time.
* Both start as failing values, so a sweep that never divides fails both rows.
set fmax = 0
set fmin = 99
set up = 1
set skip = 0
foreach f 7.8 8.8 9.2 7.0 6.6
  if $f = 7.0
    set up = 0
    set skip = 0
    if $fmax = 0
      set skip = 1
    end
  end
  if $skip = 1
    continue
  end

  alterparam fghz = $f
  reset
  let tin = 1e-9/$f
  let tstep = tin/50
  let tstop = 208*tin
  tran $&tstep $&tstop 0 $&tstep
  linearize v(fb) v(vdd)
  let high = v(fb) gt (mean(v(vdd))/2)
  let n = length(high)
  let period = 1600
  let start = n - 1 - 5*period
  let now = high[start, start+4*period-1]
  let later = high[start+period, start+5*period-1]
  let mismatch = mean(abs(now-later))
  let edges = high[start+1, start+4*period] - high[start, start+4*period-1]
  let rises = mean(edges gt 0.5)*4*period

  if (mismatch < 0.01) & (rises > 3.5) & (rises < 4.5)
    echo "point $f GHz divides by 32"
    if $up = 1
      set fmax = $f
      if $f = 7.8
        set fmin = $f
      end
    else
      set fmin = $f
    end
  else
    echo "point $f GHz fails, mismatch $&mismatch, rises $&rises"
    set skip = 1
  end
  destroy all
end

echo "f_max_ghz = $fmax"
echo "f_min_ghz = $fmin"

* swing at the top of the lock range, I bank full, then Q bank full
* Each run settles for 48 input cycles and takes the swing over the next 32.
alterparam quarter = 0
alterparam fghz = 8.0
reset
let tin = 1e-9/8.0
let tstep = tin/50
let tstop = 80*tin
let tsettle = 48*tin
tran $&tstep $&tstop 0 $&tstep
let far_i_d = v(far_i_p) - v(far_i_n)
let far_q_d = v(far_q_p) - v(far_q_n)
meas tran far_i pp far_i_d from=$&tsettle to=$&tstop
meas tran far_q pp far_q_d from=$&tsettle to=$&tstop
let smallest = 1e3*far_i
if far_q < far_i
  let smallest = 1e3*far_q
end
echo "swing_i_full_mvppd = $&smallest"
destroy all

alterparam qbank = 1
reset
let tin = 1e-9/8.0
let tstep = tin/50
let tstop = 80*tin
let tsettle = 48*tin
tran $&tstep $&tstop 0 $&tstep
let far_i_d = v(far_i_p) - v(far_i_n)
let far_q_d = v(far_q_p) - v(far_q_n)
meas tran far_i pp far_i_d from=$&tsettle to=$&tstop
meas tran far_q pp far_q_d from=$&tsettle to=$&tstop
let smallest = 1e3*far_i
if far_q < far_i
  let smallest = 1e3*far_q
end
echo "swing_q_full_mvppd = $&smallest"
destroy all
.endc
.end

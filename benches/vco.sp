* vco tuning range, all bands over the pump's control range, and supply pushing at the lock point

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u
vpd pd 0 0
vrate rate 0 0
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias

* controls
vvctrl vctrl 0 0.6
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* oscillator, coil and divider load
xvco vctrl tank_p tank_n band3 band2 band1 band0 vb_var1 vb_var2 vb_var3 ib_vco vdd vss vco
xcoil tank_p tank_n vdd vss coil
xqdiv tank_p tank_n i_p i_n q_p q_n vss vss vss vss vss vss ib_qdiv vb_pre_i vb_pre_q vdd vss qdiv
* tank wire, as in the top netlist
cw_tank_p tank_p vss 4.5f
cw_tank_n tank_n vss 4.5f

* kick, close to the steady-state coil current so start-up is short
.ic v(tank_p)={vdd+0.05} v(tank_n)={vdd-0.05}
.option method=trap

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
echo "band,vctrl_v,freq_ghz" > vco_tuning.csv

* band loop, code = 8*b3 + 4*b2 + 2*b1 + b0
set first = 1
set fmin_all = 1e3
set fmax_all = 0
set overlap = 1e3
set coverage = 1e3

* lock point search
set lock_ghz = 7.84
set lock_offset = 1e3
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
  set code = "$&code"
  let level = $b3*$supply
  alter vband3 dc = $&level
  let level = $b2*$supply
  alter vband2 dc = $&level
  let level = $b1*$supply
  alter vband1 dc = $&level
  let level = $b0*$supply
  alter vband0 dc = $&level
  set lo = 1e3
  set hi = 0

* control sweep, 0.3 V to vdd - 0.3 V in two steps: the rows take each band's
* ends, and the midpoint gives the tuning curve's bow
  foreach k 0 1 2
    let control = 0.3 + $k*($supply - 0.6)/2
    alter vvctrl dc = $&control
    tran 2.5p 3n 0 2.5p
    let vd = v(tank_p) - v(tank_n)
    meas tran tstart when vd=0 rise=6
    meas tran tstop when vd=0 rise=18
    let freq = 12/(tstop - tstart)/1e9
    let control = 0.3 + $k*($supply - 0.6)/2
    echo "$code,$&control,$&freq" >> vco_tuning.csv
    let lo = $lo
    let hi = $hi
    if freq < lo
      set lo = "$&freq"
    end
    if freq > hi
      set hi = "$&freq"
    end
    if $code = 15
      if $k = 0
        set fmin_all = "$&freq"
      end
    end
    if $code = 0
      if $k = 2
        set fmax_all = "$&freq"
      end
    end

* The loop locks where a band's curve crosses 7.84 GHz, found here by linear
* interpolation between neighbouring control voltages. Of the bands that cross
* it we take the one whose crossing is nearest the middle of the control
* range (vsearch), as the band search would.
    if $k > 0
      let bracket = ($freq_prev - $lock_ghz)*(freq - $lock_ghz)
      if bracket <= 0
        let lock = $control_prev + ($lock_ghz - $freq_prev)*(control - $control_prev)/(freq - $freq_prev)
        let offset = abs(lock - $supply/2)
        if offset < $lock_offset
          set lock_offset = "$&offset"
          set lock_control = "$&lock"
          set lock_band = $code
          set lock_b3 = $b3
          set lock_b2 = $b2
          set lock_b1 = $b1
          set lock_b0 = $b0
        end
      end
    end
    set freq_prev = "$&freq"
    set control_prev = "$&control"
    destroy all
  end

* overlap with the band above, and each band's span, as shares of the centre step
  if $first = 0
    let step = ($lo_prev + $hi_prev)/2 - ($lo + $hi)/2
    let share = 100*($hi - $lo_prev)/step
    if share < $overlap
      set overlap = "$&share"
    end
    let span = ($hi - $lo)/step
    if span < $coverage
      set coverage = "$&span"
    end
    let span = ($hi_prev - $lo_prev)/step
    if span < $coverage
      set coverage = "$&span"
    end
  end
  set first = 0
  set lo_prev = $lo
  set hi_prev = $hi
end
end
end
end

echo "f_low_ghz = $fmin_all"
echo "f_high_ghz = $fmax_all"
echo "overlap_pct = $overlap"
echo "coverage_steps = $coverage"

* supply pushing, 30 mV either side of the corner's vdd
* vdd moves as a parameter with a reset, so the tank's kick (.ic) follows the
* supply as it would at a corner. Altering the vdd source alone leaves the kick
* 30 mV off the new supply, which moved the pushing by more than half at typ.
if $lock_offset < 1e3
  foreach delta -0.03 0.03
    let level = $supply + $delta
    alterparam vdd = $&level
    reset
    alter vvctrl dc = $lock_control
    let level = $lock_b3*($supply + $delta)
    alter vband3 dc = $&level
    let level = $lock_b2*($supply + $delta)
    alter vband2 dc = $&level
    let level = $lock_b1*($supply + $delta)
    alter vband1 dc = $&level
    let level = $lock_b0*($supply + $delta)
    alter vband0 dc = $&level
    tran 2.5p 3n 0 2.5p
    let vd = v(tank_p) - v(tank_n)
    meas tran tstart when vd=0 rise=6
    meas tran tstop when vd=0 rise=18
    let freq = 12/(tstop - tstart)/1e9
    if $delta < 0
      set freq_below = "$&freq"
    else
      set freq_above = "$&freq"
    end
    destroy all
  end
  let pushing = 1e3*($freq_above - $freq_below)/0.06
  echo "pushing_band = $lock_band"
  echo "pushing_vctrl_v = $lock_control"
  echo "pushing_f_vdd_low_ghz = $freq_below"
  echo "pushing_f_vdd_high_ghz = $freq_above"
  echo "pushing_mhz_per_v = $&pushing"
else
  echo "no band crosses $lock_ghz GHz over the control range, so the pushing is not measured"
end
.endc
.end

RINFT bang-bang detector alone: switching point and held decisions either side of it

* SETTINGS
* Edge times must hold to a hundredth of a picosecond here, which needs the tighter tolerance.
.option reltol=1e-4
.option rshunt=1e9
.param t_ref=1n edge=30p
.param t_prime=0.15n prime_width=0.4n
.param t_a=1.45n width=0.9n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* LINE AND FIXED PATH OUTPUTS
* Each input is driven as the DCDL's output inverter drives it. The sources are set for
* every decision in the control section below.
va_source a_source 0 pwl(0 {vdd} {t_prime} {vdd} {t_prime+edge} {vdd} {t_prime+prime_width} {vdd} {t_prime+prime_width+edge} {vdd}
+ {t_a} {vdd} {t_a+edge} 0 {t_a+width} 0 {t_a+width+edge} {vdd})
vb_source b_source 0 pwl(0 {vdd} {t_prime} {vdd} {t_prime+edge} {vdd} {t_prime+prime_width} {vdd} {t_prime+prime_width+edge} {vdd}
+ {t_a} {vdd} {t_a+edge} 0 {t_a+width} 0 {t_a+width+edge} {vdd})
ra a_source a_gate 1k
rb b_source b_gate 1k
xa_n a a_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the DCDL's output nMOS
xa_p a a_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the DCDL's output pMOS
xb_n b b_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the fixed path's output nMOS
xb_p b b_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the fixed path's output pMOS
cwa a vss 5f ; wire estimate
cwb b vss 5f ; wire estimate

* REFERENCE AND LOGIC CLOCK
* Timed as in the tic bench: hold rises as the reference falls 2.5 ns after t_ref, and the
* logic samples early on the clk_ctl edge at t_ref + 5.3 ns.
vref ref_source 0 pwl(0 0 {t_ref} 0 {t_ref+30p} {vdd} {t_ref+2.5n} {vdd} {t_ref+2.53n} 0 {t_ref+5n} 0 {t_ref+5.03n} {vdd})
rref ref_source ref 200
vclk clk_source 0 pwl(0 {vdd} {t_ref+0.3n} {vdd} {t_ref+0.33n} 0 {t_ref+5.3n} 0 {t_ref+5.33n} {vdd})
rclk clk_source clk_ctl 200
cwref ref vss 8f ; wire estimate
cwclk clk_ctl vss 15f ; wire estimate

* DETECTOR
xdut a b ref clk_ctl early vdd vss bbpd

* LOGIC INPUT LOAD
xload_n early_load early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a standard-cell flop input
xload_p early_load early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; a standard-cell flop input
cwearly early vss 5f ; wire estimate

.control
set num_threads=1
option noinit
save vdd a b early xdut.decision xdut.hold xdut.sense_p xdut.sense_n
setplot const
let supply = 0
op
let const.supply = v(vdd)
destroy
setplot const
let half = supply/2

* TIMES OF THE SOURCES ABOVE
let t_prime = 0.15e-9
let prime_width = 0.4e-9
let t_a = 1.45e-9
let width = 0.9e-9
let edge = 30e-12
let t_window = 1.1e-9
let t_check = 3.45e-9
let t_sample = 6.32e-9

* TEST SKEWS
let offsets = vector(12)
let offsets[0] = -50e-12
let offsets[1] = -20e-12
let offsets[2] = -10e-12
let offsets[3] = -5e-12
let offsets[4] = -2e-12
let offsets[5] = -1e-12
let offsets[6] = 1e-12
let offsets[7] = 2e-12
let offsets[8] = 5e-12
let offsets[9] = 10e-12
let offsets[10] = 20e-12
let offsets[11] = 50e-12

* STATE
let failures = 0
let wrong = 0
let phase = 1
let skew_set = -20e-12
let prior = 0
let low = -20e-12
let high = 20e-12
let low_known = 0
let high_known = 0
let level = 0
let shift = 0
let switching = 0
let centre = 0
let flip = vector(2)
let flip_set = vector(2)
let index = 0
let expected = 0
let early_bit = 0
let resolved = 0
let pin_skew = 0
let value = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let t5 = 0
let t6 = 0
let t7 = 0
let t8 = 0
let prime_b = 0
let m_ta = -1
let m_tb = -1
let m_hold = -1
let m_decision = -1
let m_early = -1
let m_low_p = -1
let m_low_n = -1

* One transient per decision. The skew is t(a) - t(b) at the detector pins, set by moving
* the b source, so a positive skew means that the DCDL's edge comes late and early must be 0.
* Phase 1 brackets the flip, phase 2 bisects it, phase 3 applies the test skews.
while phase < 10

  * APPLY SKEW
  * Before a test decision, a first pulse pair 100 ps apart leaves the decision latch in the
  * state given by prior, so that every test decision must also overturn a held decision.
  let t1 = t_prime
  let t2 = t_prime + edge
  let t3 = t_prime + prime_width
  let t4 = t3 + edge
  let t5 = t_a
  let t6 = t_a + edge
  let t7 = t_a + width
  let t8 = t7 + edge
  let level = 0
  if prior < 0
    let level = supply
  end
  alter @va_source[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&level $&t3 $&level $&t4 $&supply $&t5 $&supply $&t6 0 $&t7 0 $&t8 $&supply ]
  let prime_b = 100e-12
  if prior = 0
    let prime_b = -100e-12
  end
  let t1 = t_prime + prime_b
  let t2 = t1 + edge
  let t3 = t1 + prime_width
  let t4 = t3 + edge
  let t5 = t_a - skew_set
  let t6 = t5 + edge
  let t7 = t5 + width
  let t8 = t7 + edge
  alter @vb_source[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&level $&t3 $&level $&t4 $&supply $&t5 $&supply $&t6 0 $&t7 0 $&t8 $&supply ]

  * DECIDE
  let m_ta = -1
  let m_tb = -1
  let m_hold = -1
  let m_decision = -10
  let m_early = -10
  let m_low_p = -10
  let m_low_n = -10
  tran 5p 6.5n
  meas tran m_ta when v(a)=$&half rise=1 td=$&t_window
  meas tran m_tb when v(b)=$&half rise=1 td=$&t_window
  meas tran m_hold when v(xdut.hold)=$&half rise=1
  meas tran m_decision find v(xdut.decision) at=$&t_check
  meas tran m_early find v(early) at=$&t_sample
  meas tran m_low_p min v(xdut.sense_p) from=$&t_window to=$&t_check
  meas tran m_low_n min v(xdut.sense_n) from=$&t_window to=$&t_check

  * CHECKS
  if (m_ta < 0) | (m_tb < 0) | (m_hold < 0)
    echo "bbpd: missing edge at a set skew of $&skew_set"
    let failures = failures + 1
  end
  if (m_decision < -5) | (m_early < -5) | (m_low_p < -5) | (m_low_n < -5)
    echo "bbpd: missing measurement at a set skew of $&skew_set"
    let failures = failures + 1
  end
  if (m_hold - m_ta < 200e-12) | (m_hold - m_tb < 200e-12)
    echo "bbpd: decision too close to the hold edge"
    let failures = failures + 1
  end
  let pin_skew = m_ta - m_tb
  let early_bit = 0
  if m_early > half
    let early_bit = 1
  end
  let resolved = 1
  if (m_early > 0.2*supply) & (m_early < 0.8*supply)
    let resolved = 0
  end
  if (m_low_p > half) & (m_low_n > half)
    let resolved = 0
  end
  destroy
  if failures > 0
    let phase = 10
  end

  * BRACKET
  * The first ends are 20 ps either side of zero, widened by 40 ps at a time up to 200 ps.
  if phase = 1
    if early_bit = 1
      let low = skew_set
      let low_known = 1
      let skew_set = skew_set + 40e-12
    else
      let high = skew_set
      let high_known = 1
      let skew_set = skew_set - 40e-12
    end
    if (low_known = 1) & (high_known = 1)
      let phase = 2
      let skew_set = (low + high)/2
    end
    if abs(skew_set) > 200e-12
      echo "bbpd: no flip within 200 ps of skew"
      let failures = failures + 1
      let phase = 10
    end
  else

  * BISECTION
  if phase = 2
    if early_bit = 1
      let low = skew_set
    else
      let high = skew_set
    end
    let shift = pin_skew - skew_set
    if high - low < 0.04e-12
      let flip_set[prior] = (low + high)/2
      let flip[prior] = flip_set[prior] + shift
      let value = flip[prior]*1e12
      echo "bbpd: after a held $&prior the decision flips at a skew of $&value ps"
      let low_known = 0
      let high_known = 0
      let skew_set = -20e-12
      let phase = 1
      let prior = prior + 1
      if prior > 1
        let switching = (flip[0] + flip[1])/2
        let centre = (flip_set[0] + flip_set[1])/2
        let phase = 3
        let index = 0
        let prior = 0
        let skew_set = centre + offsets[0]
      end
    else
      let skew_set = (low + high)/2
    end
  else

  * TEST DECISIONS
  if phase = 3
    let expected = 0
    if offsets[index] < 0
      let expected = 1
    end
    let value = (pin_skew - switching)*1e12
    echo "bbpd: early $&m_early V at $&value ps from the switching point, after a held $&prior"
    if (resolved = 0) | (early_bit <> expected)
      let wrong = wrong + 1
      echo "bbpd: that decision is wrong or unresolved"
    end
    if (pin_skew - switching)/offsets[index] < 0.5
      echo "bbpd: the skew at the pins lies $&value ps from the switching point, not as set"
      let failures = failures + 1
      let phase = 10
    end
    let index = index + 1
    if index = 12
      let index = 0
      let prior = prior + 1
    end
    if prior > 1
      let phase = 10
    else
      let skew_set = centre + offsets[index]
    end
  end
  end
  end
end

* FIGURES
if failures = 0
  let value = switching*1e12
  echo "switching_point_ps = $&value"
  echo "wrong_decisions = $&wrong"
else
  echo "bbpd: $&failures failed checks, no figures"
end
.endc

.end

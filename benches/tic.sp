RINFT time-interval comparator: DCDL step, error after offset cancellation and raw error

* SETTINGS
* Edge times must hold to a tenth of a picosecond, which needs the tighter tolerance.
.option reltol=1e-4
* The DCDL's switched-capacitor nodes float at DC while their switches are off, and at the
* slow corner and -40 C the switches' leakage is too small for the operating point to solve.
.option rshunt=1e9
.param interval=312.5p
.param t_ref=1n edge=25p width=0.9n swing=0.3
.param t_e1={t_ref + 30p}
.param t_e2={t_e1 + interval}

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* EDGES E1 AND E2
* Both modes of the loop start E1 at the same time here. Only the E2 edge moves, so the
* calibration and the comparison runs share one time grid up to the second edge.
ve1_p e1_p_source 0 pwl(0 {vcc-swing} {t_e1} {vcc-swing} {t_e1+edge} {vcc} {t_e1+width} {vcc} {t_e1+width+edge} {vcc-swing})
ve1_n e1_n_source 0 pwl(0 {vcc} {t_e1} {vcc} {t_e1+edge} {vcc-swing} {t_e1+width} {vcc-swing} {t_e1+width+edge} {vcc})
ve2_p e2_p_source 0 pwl(0 {vcc-swing} {t_e2} {vcc-swing} {t_e2+edge} {vcc} {t_e2+width} {vcc} {t_e2+width+edge} {vcc-swing})
ve2_n e2_n_source 0 pwl(0 {vcc} {t_e2} {vcc} {t_e2+edge} {vcc-swing} {t_e2+width} {vcc-swing} {t_e2+width+edge} {vcc})
re1_p e1_p_source e1_p 1k
re1_n e1_n_source e1_n 1k
re2_p e2_p_source e2_p 1k
re2_n e2_n_source e2_n 1k
cwe1_p e1_p vss 6f ; wire estimate
cwe1_n e1_n vss 6f ; wire estimate
cwe2_p e2_p vss 6f ; wire estimate
cwe2_n e2_n vss 6f ; wire estimate

* CONVERTERS
ie1_bias vdd e1_bias 50u
ie2_bias vdd e2_bias 50u
xe1_conv e1_p e1_n e1 e1_bias vcc vdd vss cml2cmos
xe2_conv e2_p e2_n e2 e2_bias vcc vdd vss cml2cmos
cwe1 e1 vss 5f ; wire estimate
cwe2 e2 vss 5f ; wire estimate

* REFERENCE AND LOGIC CLOCK
* The compared reference edge is at t_ref. The hold flop takes the decision when the
* reference falls 2.5 ns later, and the logic samples it on the clk_ctl edge at t_ref + 5.3 ns.
vref ref_source 0 pwl(0 0 {t_ref} 0 {t_ref+30p} {vdd} {t_ref+2.5n} {vdd} {t_ref+2.53n} 0 {t_ref+5n} 0 {t_ref+5.03n} {vdd})
rref ref_source ref 200
vclk clk_source 0 pwl(0 {vdd} {t_ref+0.3n} {vdd} {t_ref+0.33n} 0 {t_ref+5.3n} 0 {t_ref+5.33n} {vdd})
rclk clk_source clk_ctl 200
cwref ref vss 8f ; wire estimate
cwclk clk_ctl vss 15f ; wire estimate

* DCDL CODE
* The control section drives every code input, as the logic does between comparisons.
vcoarse0 coarse0_source 0 0
vcoarse1 coarse1_source 0 0
vcoarse2 coarse2_source 0 0
vcoarse3 coarse3_source 0 0
rcoarse0 coarse0_source coarse0 1k
rcoarse1 coarse1_source coarse1 1k
rcoarse2 coarse2_source coarse2 1k
rcoarse3 coarse3_source coarse3 1k
vfine0 fine0_source 0 0
vfine1 fine1_source 0 0
vfine2 fine2_source 0 0
vfine3 fine3_source 0 0
vfine4 fine4_source 0 0
vfine5 fine5_source 0 0
vfine6 fine6_source 0 0
vfine7 fine7_source 0 0
vfine8 fine8_source 0 0
vfine9 fine9_source 0 0
vfine10 fine10_source 0 0
vfine11 fine11_source 0 0
vfine12 fine12_source 0 0
vfine13 fine13_source 0 0
vfine14 fine14_source 0 0
vfine15 fine15_source 0 0
vfine16 fine16_source 0 0
vfine17 fine17_source 0 0
vfine18 fine18_source 0 0
vfine19 fine19_source 0 0
vfine20 fine20_source 0 0
vfine21 fine21_source 0 0
vfine22 fine22_source 0 0
vfine23 fine23_source 0 0
vfine24 fine24_source 0 0
vfine25 fine25_source 0 0
vfine26 fine26_source 0 0
vfine27 fine27_source 0 0
vfine28 fine28_source 0 0
vfine29 fine29_source 0 0
vfine30 fine30_source 0 0
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k
rfine6 fine6_source fine6 1k
rfine7 fine7_source fine7 1k
rfine8 fine8_source fine8 1k
rfine9 fine9_source fine9 1k
rfine10 fine10_source fine10 1k
rfine11 fine11_source fine11 1k
rfine12 fine12_source fine12 1k
rfine13 fine13_source fine13 1k
rfine14 fine14_source fine14 1k
rfine15 fine15_source fine15 1k
rfine16 fine16_source fine16 1k
rfine17 fine17_source fine17 1k
rfine18 fine18_source fine18 1k
rfine19 fine19_source fine19 1k
rfine20 fine20_source fine20 1k
rfine21 fine21_source fine21 1k
rfine22 fine22_source fine22 1k
rfine23 fine23_source fine23 1k
rfine24 fine24_source fine24 1k
rfine25 fine25_source fine25 1k
rfine26 fine26_source fine26 1k
rfine27 fine27_source fine27 1k
rfine28 fine28_source fine28 1k
rfine29 fine29_source fine29 1k
rfine30 fine30_source fine30 1k

* COMPARATOR
xdcdl e1 line_out e2 fixed_out coarse0 coarse1 coarse2 coarse3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ vdd vss dcdl
cwline line_out vss 5f ; wire estimate
cwfixed fixed_out vss 5f ; wire estimate
xbbpd line_out fixed_out ref clk_ctl early vdd vss bbpd

* LOGIC INPUT LOAD
xload_n early_load early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a standard-cell flop input
xload_p early_load early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; a standard-cell flop input
cwearly early vss 5f ; wire estimate

.control
option noinit
save vdd vcc line_out fixed_out early xbbpd.decision xbbpd.hold xbbpd.sense_p xbbpd.sense_n
setplot const
let half = 0
let supply = 0
let cml_high = 0
op
let const.supply = v(vdd)
let const.cml_high = v(vcc)
destroy
setplot const
let half = supply/2
let cml_low = cml_high - 0.3

* TIMES OF THE SOURCES ABOVE
let t_e1 = 1.03e-9
let edge = 25e-12
let width = 0.9e-9
let t_check = 3.45e-9
let t_sample = 6.32e-9

* T0 VALUES
let t0_list = vector(3)
let t0_list[0] = 280e-12
let t0_list[1] = 312.5e-12
let t0_list[2] = 357e-12

* NOMINAL DELAY TABLE
* D - F at the typical corner from the schematic, with an ideal detector (line and fixed
* outputs crossing together), for every coarse code at fine codes 0 and 31.
let table_fine0 = vector(16)
let table_fine31 = vector(16)
let table_fine0[0] = 123.7e-12
let table_fine0[1] = 148.7e-12
let table_fine0[2] = 172.8e-12
let table_fine0[3] = 198.1e-12
let table_fine0[4] = 226.7e-12
let table_fine0[5] = 251.4e-12
let table_fine0[6] = 275.5e-12
let table_fine0[7] = 302.4e-12
let table_fine0[8] = 329.6e-12
let table_fine0[9] = 355.2e-12
let table_fine0[10] = 379.5e-12
let table_fine0[11] = 404.8e-12
let table_fine0[12] = 433.3e-12
let table_fine0[13] = 458.4e-12
let table_fine0[14] = 482.8e-12
let table_fine0[15] = 508.3e-12
let table_fine31[0] = 193.0e-12
let table_fine31[1] = 219.2e-12
let table_fine31[2] = 243.9e-12
let table_fine31[3] = 269.8e-12
let table_fine31[4] = 296.6e-12
let table_fine31[5] = 323.9e-12
let table_fine31[6] = 349.2e-12
let table_fine31[7] = 375.6e-12
let table_fine31[8] = 399.8e-12
let table_fine31[9] = 425.8e-12
let table_fine31[10] = 450.6e-12
let table_fine31[11] = 477.0e-12
let table_fine31[12] = 503.2e-12
let table_fine31[13] = 529.3e-12
let table_fine31[14] = 554.2e-12
let table_fine31[15] = 580.5e-12

* STATE
let failures = 0
let metastable = 0
let error = 0
let raw_error = 0
let step = 0
let decision_delay = 0
let range_low = 0
let range_high = 0
let phase = 1
let k = 0
let t0 = t0_list[0]
let bit = 3
let coarse_code = 0
let fine_code = 16
let set_interval = t0
let set_coarse = 8
let set_fine = 16
let bang = 0
let last_fine = -1
let last_early = -1
let last_skew = 0
let before_fine = -1
let before_early = -1
let before_skew = 0
let low_code = 0
let high_code = 0
let low_skew = 0
let high_skew = 0
let offset = 0
let offset_guess = 0
let delta_low = 0
let delta_high = 0
let low_known = 0
let high_known = 0
let tries = 0
let guess = 0
let tested = 0
let threshold = 0
let raw_coarse = 0
let raw_fine = 0
let best = 0
let index = 0
let step_delay = vector(11)
let step_coarse = vector(11)
let step_fine = vector(11)
let step_coarse[1] = 15
let step_coarse[2] = 15
let step_coarse[3] = 15
let step_coarse[4] = 15
let step_fine[2] = 1
let step_fine[3] = 30
let step_fine[4] = 31
let early_bit = 0
let skew = 0
let level = 0
let flag = 0
let value = 0
let t2 = 0
let t3 = 0
let t4 = 0
let t5 = 0
let m_ta = -1
let m_tb = -1
let m_hold = -1
let m_decision = -1
let m_early = -1
let m_before = -1
let m_low_p = -1
let m_low_n = -1
let m_cross = -1

* One transient per comparison. The code and interval of the next comparison are chosen
* from the decision, as the logic does.
while phase < 10

  * APPLY CODE AND INTERVAL
  let t2 = t_e1 + set_interval
  let t3 = t2 + edge
  let t4 = t2 + width
  let t5 = t4 + edge
  alter @ve2_p[pwl] = [ 0 $&cml_low $&t2 $&cml_low $&t3 $&cml_high $&t4 $&cml_high $&t5 $&cml_low ]
  alter @ve2_n[pwl] = [ 0 $&cml_high $&t2 $&cml_high $&t3 $&cml_low $&t4 $&cml_low $&t5 $&cml_high ]
  foreach i 0 1 2 3
    let level = supply*(floor(set_coarse/2^$i) - 2*floor(set_coarse/2^($i+1)))
    alter vcoarse$i dc = $&level
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let level = 0
    if set_fine > $i
      let level = supply
    end
    alter vfine$i dc = $&level
  end

  * COMPARE
  let m_ta = -1
  let m_tb = -1
  let m_hold = -1
  let m_decision = -10
  let m_early = -10
  let m_before = -10
  let m_low_p = -10
  let m_low_n = -10

  * A delay alone needs neither the detector nor the long time step.
  if phase = 8
    tran 5p 3n
    meas tran m_ta when v(line_out)=$&half rise=1
    meas tran m_tb when v(fixed_out)=$&half rise=1
    if (m_ta < 0) | (m_tb < 0)
      echo "tic: missing edge at coarse $&set_coarse fine $&set_fine"
      let failures = failures + 1
    end
  else
    tran 20p 6.5n
    meas tran m_ta when v(line_out)=$&half rise=1
    meas tran m_tb when v(fixed_out)=$&half rise=1
    meas tran m_hold when v(xbbpd.hold)=$&half rise=1
    meas tran m_decision find v(xbbpd.decision) at=$&t_check
    meas tran m_before find v(early) at=$&t_check
    meas tran m_early find v(early) at=$&t_sample
    meas tran m_low_p min v(xbbpd.sense_p) from=1n to=$&t_check
    meas tran m_low_n min v(xbbpd.sense_n) from=1n to=$&t_check

    * CHECKS
    if (m_ta < 0) | (m_tb < 0) | (m_hold < 0)
      echo "tic: missing edge at coarse $&set_coarse fine $&set_fine"
      let failures = failures + 1
    end
    if (m_decision < -5) | (m_before < -5) | (m_early < -5) | (m_low_p < -5) | (m_low_n < -5)
      echo "tic: missing measurement at coarse $&set_coarse fine $&set_fine"
      let failures = failures + 1
    end
    let early_bit = 0
    if m_early > half
      let early_bit = 1
    end
    if (m_early > 0.2*supply) & (m_early < 0.8*supply)
      echo "tic: early is not at a logic level when the logic samples it"
      let failures = failures + 1
    end

    * A decision latch still between 30 and 70 % of vdd at the check is counted as a slow
    * decision; the drawn detector showed them near its trip point.
    let flag = 0
    if m_decision > half
      let flag = 1
    end
    if (m_decision > 0.3*supply) & (m_decision < 0.7*supply)
      let metastable = metastable + 1
    end
    if flag <> early_bit
      echo "tic: held decision differs from the sense amplifier"
      let failures = failures + 1
    end
    if (m_low_p > half) & (m_low_n > half)
      echo "tic: sense amplifier did not resolve"
      let failures = failures + 1
    end
    if (m_hold - m_ta < 200e-12) | (m_hold - m_tb < 200e-12)
      echo "tic: decision too close to the hold edge"
      let failures = failures + 1
    end
    let flag = 0
    if m_before > half
      let flag = 1
    end
    if flag <> early_bit
      let m_cross = -1
      meas tran m_cross when v(early)=$&half cross=1 td=$&t_check
      if m_cross < 0
        echo "tic: no edge on early after the hold edge"
        let failures = failures + 1
      else
        if m_cross - m_hold > decision_delay
          let decision_delay = m_cross - m_hold
        end
      end
    end
  end
  let skew = m_tb - m_ta
  destroy
  if failures > 0
    let phase = 10
  end

  * COARSE SEARCH
  if phase = 1
    if early_bit = 1
      let coarse_code = set_coarse
    end
    let bit = bit - 1
    if bit >= 0
      let set_coarse = coarse_code + 2^bit
    else
      let phase = 2
      let bit = 4
      let fine_code = 0
      let set_coarse = coarse_code
      let set_fine = 16
    end
  else

  * FINE SEARCH
  if phase = 2
    if early_bit = 1
      let fine_code = set_fine
    end
    let bit = bit - 1
    if bit >= 0
      let set_fine = fine_code + 2^bit
    else
      let phase = 3
      let bang = 0
      let last_fine = -1
      let last_early = -1
      let set_fine = fine_code
    end
  else

  * BANG-BANG UPDATES
  if phase = 3
    let before_fine = last_fine
    let before_early = last_early
    let before_skew = last_skew
    let last_fine = set_fine
    let last_early = early_bit
    let last_skew = skew
    let bang = bang + 1
    if early_bit = 1
      let set_fine = set_fine + 1
    else
      let set_fine = set_fine - 1
    end
    if (set_fine < 0) | (set_fine > 31) | (bang > 12)
      echo "tic: T0 = $&t0 outside the DCDL range"
      let failures = failures + 1
      let phase = 10
    end
    if (bang >= 2) & (before_early >= 0) & (before_early <> last_early) & (abs(before_fine - last_fine) = 1)
      if last_early = 1
        let low_code = last_fine
        let low_skew = last_skew
        let high_code = before_fine
        let high_skew = before_skew
      else
        let low_code = before_fine
        let low_skew = before_skew
        let high_code = last_fine
        let high_skew = last_skew
      end

      let step_coarse[2*k + 5] = set_coarse
      let step_coarse[2*k + 6] = set_coarse
      let step_fine[2*k + 5] = low_code
      let step_fine[2*k + 6] = high_code

      * The stored code gave early at zero delta, so the flip lies within one step below.
      let phase = 4
      let set_fine = low_code
      let offset_guess = (low_skew + high_skew)/2
      let delta_high = 0
      let high_known = 1
      let delta_low = high_skew - low_skew - 0.2e-12
      let low_known = 0
      let tries = 0
    end
  else

  * THRESHOLDS
  * The flip is bracketed by two decisions and then bisected. The first bracket is placed
  * where the skew at the detector pins predicts the flip.
  if (phase = 4) | (phase = 5) | (phase = 7)
    let tries = tries + 1
    let guess = tested + offset_guess - skew
    if low_known = 0
      if early_bit = 0
        let low_known = 1
      else
        let delta_high = tested
        let high_known = 1
        let delta_low = guess - 0.1e-12*2^tries
        if delta_low > tested - 0.2e-12
          let delta_low = tested - 0.2e-12
        end
      end
    else
    if high_known = 0
      if early_bit = 1
        let high_known = 1
      else
        let delta_low = tested
        let delta_high = guess + 0.1e-12*2^tries
        if delta_high < tested + 0.2e-12
          let delta_high = tested + 0.2e-12
        end
      end
    else
      if early_bit = 1
        let delta_high = tested
      else
        let delta_low = tested
      end
    end
    end
    if tries > 24
      echo "tic: no threshold found at coarse $&set_coarse fine $&set_fine"
      let failures = failures + 1
      let phase = 10
    end
    if (low_known = 1) & (high_known = 1) & (delta_high - delta_low < 0.21e-12)
      let threshold = (delta_low + delta_high)/2
      if phase = 4
        if abs(threshold) > error
          let error = abs(threshold)
        end
        let offset = low_skew + threshold
        let offset_guess = offset
        let set_fine = high_code
        let delta_low = offset - high_skew - 0.1e-12
        let delta_high = offset - high_skew + 0.1e-12
        let phase = 5
      else
      if phase = 5
        if abs(threshold) > error
          let error = abs(threshold)
        end
        let best = 1
        let index = 0
        while index < 512
          let value = table_fine0[floor(index/32)] + (table_fine31[floor(index/32)] - table_fine0[floor(index/32)])*(index - 32*floor(index/32))/31
          if abs(value - t0) < best
            let best = abs(value - t0)
            let raw_coarse = floor(index/32)
            let raw_fine = index - 32*floor(index/32)
          end
          let index = index + 1
        end
        let set_coarse = raw_coarse
        let set_fine = raw_fine
        let phase = 6
      else
        if abs(threshold) > raw_error
          let raw_error = abs(threshold)
        end
        let k = k + 1
        if k < 3
          let t0 = t0_list[k]
          let phase = 1
          let bit = 3
          let coarse_code = 0
          let set_coarse = 8
          let set_fine = 16
        else
          let phase = 8
          let index = 0
          let set_coarse = 0
          let set_fine = 0
        end
      end
      end
      let low_known = 0
      let high_known = 0
      let tries = 0
    end
  else

  * RAW CODE AT ZERO DELTA
  if phase = 6
    let phase = 7
    let delta_low = offset - skew - 0.3e-12
    let delta_high = offset - skew + 0.3e-12
  else

  * FINE STEPS
  * Both ends of the fine range at the heaviest tap load, and the two codes of every dither.
  if phase = 8
    let step_delay[index] = m_ta - m_tb
    let index = index + 1
    if index < 11
      let set_coarse = step_coarse[index]
      let set_fine = step_fine[index]
    else
      let range_low = set_interval + step_delay[0]
      let range_high = set_interval + step_delay[4]
      let index = 1
      while index < 11
        if step_delay[index+1] - step_delay[index] > step
          let step = step_delay[index+1] - step_delay[index]
        end
        let index = index + 2
      end
      let phase = 10
    end
  end
  end
  end
  end
  end
  end

  * NEXT INTERVAL
  let set_interval = t0
  if (phase = 4) | (phase = 5) | (phase = 7)
    if low_known = 0
      let tested = delta_low
    else
    if high_known = 0
      let tested = delta_high
    else
      let tested = (delta_low + delta_high)/2
    end
    end
    let set_interval = t0 + tested
  end
end

* FIGURES
if failures = 0
  let value = step*1e12
  echo "dcdl_step_ps = $&value"
  let value = error*1e12
  echo "error_ps = $&value"
  let value = raw_error*1e12
  echo "raw_error_ps = $&value"
  let value = decision_delay*1e12
  echo "decision_delay_ps = $&value"
  let value = offset*1e12
  echo "detector_offset_ps = $&value"
  let value = range_low*1e12
  echo "range_low_ps = $&value"
  let value = range_high*1e12
  echo "range_high_ps = $&value"
  * The line must reach T0 less the detector offset, for the shortest and the longest T0.
  let value = t0_list[0] - offset - range_low
  if range_high - t0_list[2] + offset < value
    let value = range_high - t0_list[2] + offset
  end
  let value = value*1e12
  echo "range_margin_ps = $&value"
  echo "metastable_decisions = $&metastable"
else
  echo "tic: $&failures failed checks, no figures"
end
.endc

.end

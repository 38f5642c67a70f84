RINFT DCDL alone: largest fine step and delay range

* SETTINGS
* Edge times must hold to a tenth of a picosecond, which needs the tighter tolerance.
.option reltol=1e-4
* The switched-capacitor nodes float at DC while their switches are off.
.option rshunt=1e9
.param t_ref=1n edge=25p width=0.9n
.param t_e1={t_ref + 30p}
* The fixed path starts one longest T0 later, as in the tic bench's delay runs.
.param interval=357p
.param t_e2={t_e1 + interval}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* EDGES E1 AND E2
* Each resistor stands for the converter's output pull-up that drives the line in the chip.
vin in_source 0 pwl(0 0 {t_e1} 0 {t_e1+edge} {vdd} {t_e1+width} {vdd} {t_e1+width+edge} 0)
vfix fix_source 0 pwl(0 0 {t_e2} 0 {t_e2+edge} {vdd} {t_e2+width} {vdd} {t_e2+width+edge} 0)
rin in_source in 500
rfix fix_source fix_in 500
cwin in vss 5f ; wire estimate
cwfix fix_in vss 5f ; wire estimate

* REFERENCE AND LOGIC CLOCK
* Timed as in the tic bench, for the detector that loads the outputs.
vref ref_source 0 pwl(0 0 {t_ref} 0 {t_ref+30p} {vdd} {t_ref+2.5n} {vdd} {t_ref+2.53n} 0 {t_ref+5n} 0 {t_ref+5.03n} {vdd})
rref ref_source ref 200
vclk clk_source 0 pwl(0 {vdd} {t_ref+0.3n} {vdd} {t_ref+0.33n} 0 {t_ref+5.3n} 0 {t_ref+5.33n} {vdd})
rclk clk_source clk_ctl 200
cwref ref vss 8f ; wire estimate
cwclk clk_ctl vss 15f ; wire estimate

* CODE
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

* LINE
xdut in out fix_in fix_out coarse0 coarse1 coarse2 coarse3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ vdd vss dcdl

* DETECTOR LOAD
cwline out vss 5f ; wire estimate
cwfixed fix_out vss 5f ; wire estimate
xload out fix_out ref clk_ctl early vdd vss bbpd
xearly_n early_load early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a standard-cell flop input
xearly_p early_load early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; a standard-cell flop input
cwearly early vss 5f ; wire estimate

.control
set num_threads=1
option noinit
save vdd out fix_out
setplot const
let supply = 0
op
let const.supply = v(vdd)
destroy
setplot const
let half = supply/2
let interval = 357e-12

* T0 VALUES
let t0_list = vector(3)
let t0_list[0] = 280e-12
let t0_list[1] = 312.5e-12
let t0_list[2] = 357e-12

* END CODES
* The highest code runs first, so that its edge bounds the later transients.
let end_coarse = vector(5)
let end_fine = vector(5)
let end_delay = vector(5)
let end_coarse[0] = 15
let end_fine[0] = 31
let end_coarse[1] = 0
let end_fine[1] = 0
let end_coarse[2] = 15
let end_fine[2] = 0
let end_coarse[3] = 15
let end_fine[3] = 1
let end_coarse[4] = 15
let end_fine[4] = 30

* STATE
let failures = 0
let runs = 0
let known = 0*vector(512) - 1
let t_stop = 4e-9
let step = 0
let delay = 0
let phase = 1
let index = 0
let k = 0
let t0 = 0
let first = 0
let below = 0
let above = 0
let coarse_code = 0
let coarse_slope = 0
let fine_slope = 0
let guess = 0
let set_coarse = end_coarse[0]
let set_fine = end_fine[0]
let level = 0
let value = 0
let m_line = -1
let m_fixed = -1

* One transient per code, none twice.
* A dither pair is the one that the logic's search reaches on a monotonic line: the highest
* coarse code whose fine code 16 falls short of T0, and in it the two adjacent fine codes
* that bracket T0. Early is taken as D - F short of T0 (a detector without offset). Both
* are found by walking one code at a time from a code predicted by the end codes.
while phase < 10

  if known[32*set_coarse + set_fine] > -0.5
    let delay = known[32*set_coarse + set_fine]
  else

    * APPLY CODE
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

    * DELAY
    let m_line = -1
    let m_fixed = -1
    tran 5p $&t_stop
    meas tran m_line when v(out)=$&half rise=1
    meas tran m_fixed when v(fix_out)=$&half rise=1
    let delay = m_line - m_fixed + interval
    if (m_line < 0) | (m_fixed < 0)
      echo "dcdl: missing edge at coarse $&set_coarse fine $&set_fine"
      let failures = failures + 1
      let phase = 10
    end
    destroy
    let known[32*set_coarse + set_fine] = delay
    let runs = runs + 1
    if runs > 40
      echo "dcdl: no dither pair after 40 transients"
      let failures = failures + 1
      let phase = 10
    end
    if (phase = 1) & (index = 0)
      let t_stop = m_line + 100e-12
      if m_fixed > m_line
        let t_stop = m_fixed + 100e-12
      end
    end
  end

  * END CODES
  if phase = 1
    let end_delay[index] = delay
    let index = index + 1
    if index < 5
      let set_coarse = end_coarse[index]
      let set_fine = end_fine[index]
    else
      let step = end_delay[3] - end_delay[2]
      if end_delay[0] - end_delay[4] > step
        let step = end_delay[0] - end_delay[4]
      end
      let coarse_slope = (end_delay[2] - end_delay[1])/15
      let fine_slope = (end_delay[0] - end_delay[2])/31
      let phase = 2
      let t0 = t0_list[0]
      let below = -1
      let above = 16
      let guess = floor((t0 - end_delay[1] - 16*fine_slope)/coarse_slope)
      let set_coarse = guess
      if guess < 0
        let set_coarse = 0
      end
      if guess > 15
        let set_coarse = 15
      end
      let set_fine = 16
    end
  else

  * COARSE CODE
  if phase = 2
    if delay < t0
      let below = set_coarse
      let set_coarse = set_coarse + 1
    else
      let above = set_coarse
      let set_coarse = set_coarse - 1
    end
    if above = below + 1
      let coarse_code = below
      if below < 0
        let coarse_code = 0
      end
      let phase = 3
      let first = 1
      let below = -1
      let above = 32
      let set_coarse = coarse_code
      let set_fine = 16
    end
  else

  * FINE PAIR
  if phase = 3
    if delay < t0
      let below = set_fine
      let set_fine = set_fine + 1
    else
      let above = set_fine
      let set_fine = set_fine - 1
    end
    if first = 1
      let first = 0
      let guess = 16 + floor((t0 - delay)/fine_slope)
      let set_fine = guess
      if guess <= below
        let set_fine = below + 1
      end
      if guess >= above
        let set_fine = above - 1
      end
    end
    if (above = 0) | (below = 31)
      let value = t0*1e12
      echo "dcdl: T0 of $&value ps lies outside the fine range of coarse $&set_coarse"
      let failures = failures + 1
      let phase = 10
    else
    if above = below + 1
      let value = t0*1e12
      echo "dcdl: T0 of $&value ps dithers at coarse $&set_coarse between fine $&below and $&above"
      if known[32*set_coarse + above] - known[32*set_coarse + below] > step
        let step = known[32*set_coarse + above] - known[32*set_coarse + below]
      end
      let k = k + 1
      if k < 3
        let t0 = t0_list[k]
        let phase = 2
        let below = -1
        let above = 16
        let guess = floor((t0 - end_delay[1] - 16*fine_slope)/coarse_slope)
        let set_coarse = guess
        if guess < 0
          let set_coarse = 0
        end
        if guess > 15
          let set_coarse = 15
        end
        let set_fine = 16
      else
        let phase = 10
      end
    end
    end
  end
  end
  end
end

* FIGURES
if failures = 0
  let value = step*1e12
  echo "step_ps = $&value"
  let value = end_delay[1]*1e12
  echo "range_low_ps = $&value"
  let value = end_delay[0]*1e12
  echo "range_high_ps = $&value"
else
  echo "dcdl: $&failures failed checks, no figures"
end
.endc

.end

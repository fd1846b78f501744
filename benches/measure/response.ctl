* ----------------------------------------------------------------------------
* response.ctl  Gain, cutoff, peaking and pole Q of an AC sweep
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A failed call must leave no cutoff behind for a later code to print
set response_plot = $curplot
setplot const
set response_have = "$?&fc_hz"
if $response_have = 1
  unlet fc_hz
end
setplot $response_plot

set response_fail = 1
repeat 1

  set response_have = "$?&frequency"
  if $response_have = 0
    echo "Error: response: the current plot is not an AC sweep"
    break
  end
  set response_have = "$?&resp_out"
  if $response_have = 0
    echo "Error: response: no vector resp_out"
    break
  end
  set response_have = "$?&resp_core"
  if $response_have = 0
    echo "Error: response: no vector resp_core"
    break
  end

  let response_freq  = real(frequency)
  let response_count = length(response_freq)
  if response_count lt 10
    echo "Error: response: sweep has fewer than 10 points"
    break
  end
  if length(resp_out) ne response_count
    echo "Error: response: resp_out does not match the sweep length"
    break
  end
  if length(resp_core) ne response_count
    echo "Error: response: resp_core does not match the sweep length"
    break
  end

  * abs() of NaN compares false, so one garbled point fails these
  if vecmin(abs(resp_out) le 1e300) eq 0
    echo "Error: response: resp_out holds NaN or infinite points"
    break
  end
  if vecmin(abs(resp_core) le 1e300) eq 0
    echo "Error: response: resp_core holds NaN or infinite points"
    break
  end
  if vecmin(mag(resp_out)) le 0
    echo "Error: response: resp_out has points of zero magnitude"
    break
  end
  if vecmin(mag(resp_core)) le 0
    echo "Error: response: resp_core has points of zero magnitude"
    break
  end

  let response_last = response_count - 1
  let response_rise = response_freq[1,response_last] - response_freq[0,response_last-1]
  if vecmin(response_rise) le 0
    echo "Error: response: sweep frequencies are not ascending"
    break
  end
  if response_freq[0] gt 10.001e3
    echo "Error: response: sweep starts above 10 kHz"
    break
  end
  if response_freq[response_last] lt 19.999e6
    echo "Error: response: sweep ends below 20 MHz"
    break
  end

  let response_index = vector(response_count)
  let response_lnf   = ln(response_freq)
  let response_db    = db(resp_out)
  let response_coredb = db(resp_core)

  * ----------------------------------------------------------------------------
  * Passband gain
  * ----------------------------------------------------------------------------

  * Points are interpolated linearly in dB against log frequency.
  let response_above = response_freq ge 1e5
  let response_i     = vecmin(response_above*response_index + (1 - response_above)*response_count)
  let response_w     = (ln(1e5) - response_lnf[response_i-1])/(response_lnf[response_i] - response_lnf[response_i-1])
  let response_gain  = response_db[response_i-1] + response_w*(response_db[response_i] - response_db[response_i-1])
  let response_core100k = response_coredb[response_i-1] + response_w*(response_coredb[response_i] - response_coredb[response_i-1])
  let response_i100k = response_i

  * ----------------------------------------------------------------------------
  * Cutoff
  * ----------------------------------------------------------------------------

  let response_level = response_gain - 3.0103
  let response_below = (response_db lt response_level)*(response_index gt response_i100k)
  let response_i     = vecmin(response_below*response_index + (1 - response_below)*response_count)
  if response_i ge response_count
    echo "Error: response: resp_out never falls 3 dB below its 100 kHz gain"
    break
  end
  if response_db[response_i-1] lt response_level
    echo "Error: response: resp_out falls 3 dB within one point of 100 kHz"
    break
  end
  let response_w  = (response_level - response_db[response_i-1])/(response_db[response_i] - response_db[response_i-1])
  let response_fc = exp(response_lnf[response_i-1] + response_w*(response_lnf[response_i] - response_lnf[response_i-1]))

  * ----------------------------------------------------------------------------
  * Peaking and attenuation at 8 MHz
  * ----------------------------------------------------------------------------

  let response_peak = vecmax(response_db) - response_gain
  if response_peak lt 0
    let response_peak = 0
  end

  let response_above = response_freq ge 8e6
  let response_i     = vecmin(response_above*response_index + (1 - response_above)*response_count)
  let response_w     = (ln(8e6) - response_lnf[response_i-1])/(response_lnf[response_i] - response_lnf[response_i-1])
  let response_atten = response_gain - response_db[response_i-1] - response_w*(response_db[response_i] - response_db[response_i-1])

  set response_fail = 0
end

* ----------------------------------------------------------------------------
* Pole Q at the core node
* ----------------------------------------------------------------------------

* A core without a second-order roll-off leaves q unprinted rather than
* voiding the run, so the cutoff of a collapsed response is still judged.
* A row on q then has no value, which fails it.
set response_q_fail = 1
if $response_fail = 0
  repeat 1

    * Excess phase moves the 90 degree point of lp but leaves its magnitude
    * alone, so Q comes from the magnitude. 1/|H|^2 = a + b y + c y^2 with
    * y = (f/fc)^2 is fitted over 0.1 to 1.5 fc, each point weighted by |H|^2
    * so that the residual is the relative error of |H|^2.
    let response_fit  = (response_freq ge 0.1*response_fc)*(response_freq le 1.5*response_fc)
    let response_npts = mean(response_fit)*response_count
    if response_npts lt 10
      echo "response: too few points between 0.1 and 1.5 fc for the Q fit, so q is not printed"
      break
    end

    let response_y  = (response_freq/response_fc)^2
    let response_p0 = response_fit*(mag(resp_core)/10^(response_core100k/20))^2
    let response_p1 = response_p0*response_y
    let response_p2 = response_p1*response_y

    * Normal equations, solved by Cramer's rule
    let response_s00 = mean(response_p0*response_p0)
    let response_s01 = mean(response_p0*response_p1)
    let response_s02 = mean(response_p0*response_p2)
    let response_s11 = mean(response_p1*response_p1)
    let response_s12 = mean(response_p1*response_p2)
    let response_s22 = mean(response_p2*response_p2)
    let response_t0  = mean(response_p0)
    let response_t1  = mean(response_p1)
    let response_t2  = mean(response_p2)

    let response_m0 = response_s11*response_s22 - response_s12*response_s12
    let response_m1 = response_s01*response_s22 - response_s12*response_s02
    let response_m2 = response_s01*response_s12 - response_s11*response_s02
    let response_det = response_s00*response_m0 - response_s01*response_m1 + response_s02*response_m2
    if (abs(response_det) gt 0) eq 0
      echo "response: the Q fit is singular, so q is not printed"
      break
    end
    let response_a = (response_t0*response_m0 - response_s01*(response_t1*response_s22 - response_s12*response_t2) + response_s02*(response_t1*response_s12 - response_s11*response_t2))/response_det
    let response_b = (response_s00*(response_t1*response_s22 - response_s12*response_t2) - response_t0*response_m1 + response_s02*(response_s01*response_t2 - response_t1*response_s02))/response_det
    let response_c = (response_s00*(response_s11*response_t2 - response_t1*response_s12) - response_s01*(response_s01*response_t2 - response_t1*response_s02) + response_t0*response_m2)/response_det

    * A first-order core leaves c near zero and f0 far above the window
    if response_a le 0 or response_c le 0
      echo "response: resp_core has no second-order roll-off between 0.1 and 1.5 fc, so q is not printed"
      break
    end
    let response_f0 = response_fc*(response_a/response_c)^0.25
    if response_f0 gt 1.5*response_fc
      echo "response: resp_core has no second-order roll-off between 0.1 and 1.5 fc, so q is not printed"
      break
    end
    let response_inv = 2 + response_b/sqrt(response_a*response_c)
    if response_inv le 0
      echo "response: the Q fit has no real pole pair, so q is not printed"
      break
    end
    let response_q = 1/sqrt(response_inv)

    let response_model = response_p0*(response_a + response_b*response_y + response_c*response_y^2)
    let response_misfit = 100*sqrt(mean((response_model - response_fit)^2)/mean(response_fit))

    set response_q_fail = 0
  end
end


* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $response_fail = 0
  setplot const
  let fc_hz = {$response_plot}.response_fc
  setplot $response_plot

  let gain_db     = response_gain
  let fc_mhz      = response_fc/1e6
  let peaking_db  = response_peak
  let atten_8m_db = response_atten
  print gain_db fc_mhz peaking_db atten_8m_db
end

if $response_q_fail = 0
  let q = response_q
  let response_f0_mhz = response_f0/1e6
  echo "q_f0_mhz: $&response_f0_mhz"
  echo "q_misfit_pct: $&response_misfit"
  print q
end

.endc

* ----------------------------------------------------------------------------
* response.ctl  Gain, cutoff, peaking and pole Q of an AC sweep
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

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

  * ----------------------------------------------------------------------------
  * Pole Q at the core node
  * ----------------------------------------------------------------------------

  * Phase is taken in radians whatever the units variable says, and its
  * value at DC is extrapolated from the first two points because the
  * phase at the first point already lags by f/(f0 Q) radians.
  let response_unit  = ph(j(1))/(pi/2)
  let response_phase = cph(resp_core)/response_unit
  let response_dc    = response_phase[0] - response_freq[0]*(response_phase[1] - response_phase[0])/(response_freq[1] - response_freq[0])
  let response_quad  = response_dc - pi/2
  let response_below = response_phase le response_quad
  let response_i     = vecmin(response_below*response_index + (1 - response_below)*response_count)
  if response_i ge response_count
    echo "Error: response: resp_core never lags 90 degrees"
    break
  end
  if response_i lt 1
    echo "Error: response: resp_core lags 90 degrees at the first point"
    break
  end
  let response_w  = (response_quad - response_phase[response_i-1])/(response_phase[response_i] - response_phase[response_i-1])
  let response_qdb = response_coredb[response_i-1] + response_w*(response_coredb[response_i] - response_coredb[response_i-1])
  let response_q  = 10^((response_qdb - response_core100k)/20)

  set response_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $response_fail = 0
  set response_plot = $curplot
  setplot const
  let fc_hz = {$response_plot}.response_fc
  setplot $response_plot

  let gain_db     = response_gain
  let fc_mhz      = response_fc/1e6
  let peaking_db  = response_peak
  let atten_8m_db = response_atten
  let q           = response_q
  print gain_db fc_mhz peaking_db atten_8m_db q
end

.endc

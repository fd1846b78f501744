* ----------------------------------------------------------------------------
* thd.ctl  Harmonic distortion of a transient over whole periods
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

set thd_fail = 1
set thd_plot = $curplot
repeat 1

  set thd_have = "$?&thd_f0"
  if $thd_have = 0
    echo "Error: thd: no vector thd_f0"
    break
  end
  set thd_have = "$?&thd_cycles"
  if $thd_have = 0
    echo "Error: thd: no vector thd_cycles"
    break
  end
  set thd_have = "$?&time"
  if $thd_have = 0
    echo "Error: thd: the current plot is not a transient"
    break
  end
  set thd_have = "$?&thd_sig"
  if $thd_have = 0
    echo "Error: thd: no vector thd_sig"
    break
  end

  if length(thd_f0) ne 1
    echo "Error: thd: thd_f0 is not a single value"
    break
  end
  if length(thd_cycles) ne 1
    echo "Error: thd: thd_cycles is not a single value"
    break
  end
  if abs(thd_f0) gt 1e300
    echo "Error: thd: thd_f0 is not a number"
    break
  end
  if thd_f0 le 0
    echo "Error: thd: thd_f0 is not positive"
    break
  end
  if abs(thd_cycles) gt 1e300
    echo "Error: thd: thd_cycles is not a number"
    break
  end
  if thd_cycles lt 1
    echo "Error: thd: thd_cycles is below one period"
    break
  end
  if thd_cycles ne floor(thd_cycles)
    echo "Error: thd: thd_cycles is not a whole number of periods"
    break
  end

  let thd_count = length(time)
  if length(thd_sig) ne thd_count
    echo "Error: thd: thd_sig does not match the transient length"
    break
  end
  if thd_count lt 10
    echo "Error: thd: the transient has fewer than 10 points"
    break
  end
  if vecmin(abs(thd_sig) le 1e300) eq 0
    echo "Error: thd: thd_sig holds NaN or infinite points"
    break
  end

  * ----------------------------------------------------------------------------
  * Analysis window
  * ----------------------------------------------------------------------------

  let thd_last    = thd_count - 1
  let thd_period  = 1/thd_f0
  let thd_end     = time[thd_last]
  let thd_begin   = thd_end - thd_cycles*thd_period
  if thd_begin lt time[0]
    echo "Error: thd: the run is shorter than thd_cycles periods"
    break
  end

  * Linear resampling errs by up to (w h)^2/8 of the amplitude for a
  * simulator step h, and part of that error reads as distortion. Steps
  * above 1/100 of the period are refused, which holds the bound at -66 dB.
  let thd_inside = time ge thd_begin
  let thd_steps  = (time[1,thd_last] - time[0,thd_last-1])*thd_inside[1,thd_last]
  if vecmax(thd_steps) gt thd_period/100
    echo "Error: thd: transient steps exceed 1/100 of the period (lower the maximum step)"
    break
  end

  * ----------------------------------------------------------------------------
  * Uniform grid
  * ----------------------------------------------------------------------------

  * 256 points a period, the end point left out so the grid wraps exactly
  let thd_points  = thd_cycles*256
  let thd_spacing = thd_cycles*thd_period/thd_points
  setplot new
  set thd_grid = $curplot
  let thd_time = {$thd_plot}.thd_begin + vector({$thd_plot}.thd_points)*{$thd_plot}.thd_spacing
  setscale thd_time
  let thd_wave = interpolate({$thd_plot}.thd_sig)

  * ----------------------------------------------------------------------------
  * Harmonics 1 to 9
  * ----------------------------------------------------------------------------

  * Angles go in the units that the units variable selects.
  let thd_unit  = ph(j(1))/(pi/2)
  let thd_angle = 2*pi*thd_f0*(thd_time - {$thd_plot}.thd_begin)*thd_unit
  let thd_level = vector(10)*0
  let thd_k     = 1
  repeat 9
    let thd_real = 2*mean(thd_wave*cos(thd_k*thd_angle))
    let thd_imag = 2*mean(thd_wave*sin(thd_k*thd_angle))
    let thd_level[thd_k] = sqrt(thd_real^2 + thd_imag^2)
    let thd_k = thd_k + 1
  end

  if thd_level[1] le 0
    echo "Error: thd: thd_sig has no fundamental at thd_f0"
    setplot $thd_plot
    destroy $thd_grid
    break
  end

  * Exact zeros are lifted to 1e-15 of the fundamental so the logarithm exists
  let thd_floor = 1e-15*thd_level[1]
  let thd_rest  = sqrt(8*mean(thd_level[2,9]^2))
  if thd_rest lt thd_floor
    echo "thd: harmonics below 1e-15 of the fundamental, shown at that floor"
    let thd_rest = thd_floor
  end
  let thd_second = thd_level[2]
  if thd_second lt thd_floor
    let thd_second = thd_floor
  end
  let thd_third = thd_level[3]
  if thd_third lt thd_floor
    let thd_third = thd_floor
  end

  setplot const
  let thd_db = 20*log10({$thd_grid}.thd_rest/{$thd_grid}.thd_level[1])
  let thd_hd2 = 20*log10({$thd_grid}.thd_second/{$thd_grid}.thd_level[1])
  let thd_hd3 = 20*log10({$thd_grid}.thd_third/{$thd_grid}.thd_level[1])
  setplot $thd_plot
  destroy $thd_grid

  set thd_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $thd_fail = 0
  echo "hd2_db: $&thd_hd2"
  echo "hd3_db: $&thd_hd3"
  print thd_db
end

.endc

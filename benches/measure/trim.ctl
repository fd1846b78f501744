* ----------------------------------------------------------------------------
* trim.ctl  Trim code search for a 2 MHz cutoff
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Search state
* ----------------------------------------------------------------------------

* trim_table holds the cutoff in Hz of every code measured so far, -1 if not.
* Steps 0 and 1 measure codes 0 and 31, steps 2 to 6 try the bits from the
* MSB down, and step 7 compares the result with the code above it, which a
* bit trial has always measured already. Steps 8 and 9 measure the chosen
* code's neighbours for the bracket test.
set trim_start = $curplot
setplot const
let trim_table  = vector(32)*0 - 1
let trim_target = 2e6
let trim_low    = 0
let trim_step   = 0
let trim_try    = 0
let trim_chosen = -1
set trim_have = "$?&trim_code"
if $trim_have = 1
  unlet trim_code
end
setplot $trim_start

set trim_fail = 0
set trim_done = 0
set trim_clamped = 0
repeat 10

  if trim_step eq 1
    let trim_try = 31
  end
  if trim_step ge 2
    let trim_try = trim_low + 2^(6 - trim_step)
  end
  if trim_step eq 7
    let trim_try = trim_low + 1
  end
  if trim_step eq 8
    let trim_try = trim_chosen - 1 + (trim_chosen eq 0)
  end
  if trim_step eq 9
    let trim_try = trim_chosen + 1 - (trim_chosen eq 31)
  end

  * ----------------------------------------------------------------------------
  * Cutoff at one code
  * ----------------------------------------------------------------------------

  if trim_table[trim_try] lt 0
    alterparam code = $&trim_try
    reset

    * The sweep, 10 kHz to 40 MHz at 100 points a decade, is the search's own.
    set trim_before = $curplot
    ac dec 100 10k 40meg
    strcmp trim_same $curplot $trim_before
    if $trim_same = 0
      echo "Error: trim: the AC sweep at code $&trim_try did not run"
      set trim_fail = 1
      break
    end
    set trim_sweep = $curplot

    set trim_have = "$?&v(out)"
    if $trim_have = 0
      echo "Error: trim: no node out in the sweep"
      set trim_fail = 1
      break
    end
    if vecmin(abs(v(out)) le 1e300) eq 0
      echo "Error: trim: v(out) holds NaN or infinite points at code $&trim_try"
      set trim_fail = 1
      break
    end
    if vecmin(mag(v(out))) le 0
      echo "Error: trim: v(out) has points of zero magnitude at code $&trim_try"
      set trim_fail = 1
      break
    end

    * Interpolated linearly in dB against log frequency, as in response.ctl
    let trim_freq  = real(frequency)
    let trim_count = length(trim_freq)
    let trim_index = vector(trim_count)
    let trim_lnf   = ln(trim_freq)
    let trim_db    = db(v(out))

    let trim_above = trim_freq ge 1e5
    let trim_i     = vecmin(trim_above*trim_index + (1 - trim_above)*trim_count)
    let trim_w     = (ln(1e5) - trim_lnf[trim_i-1])/(trim_lnf[trim_i] - trim_lnf[trim_i-1])
    let trim_level = trim_db[trim_i-1] + trim_w*(trim_db[trim_i] - trim_db[trim_i-1]) - 3.0103
    let trim_below = (trim_db lt trim_level)*(trim_index gt trim_i)
    let trim_i     = vecmin(trim_below*trim_index + (1 - trim_below)*trim_count)
    if trim_i ge trim_count
      echo "Error: trim: v(out) never falls 3 dB below its 100 kHz gain at code $&trim_try"
      set trim_fail = 1
      break
    end
    if trim_db[trim_i-1] lt trim_level
      echo "Error: trim: v(out) falls 3 dB within one point of 100 kHz at code $&trim_try"
      set trim_fail = 1
      break
    end
    let trim_w  = (trim_level - trim_db[trim_i-1])/(trim_db[trim_i] - trim_db[trim_i-1])
    let trim_fc = exp(trim_lnf[trim_i-1] + trim_w*(trim_lnf[trim_i] - trim_lnf[trim_i-1]))
    let const.trim_table[trim_try] = trim_fc
    let trim_mhz = trim_fc/1e6
    echo "trim: code $&trim_try cutoff $&trim_mhz MHz"

    setplot $trim_start
    destroy $trim_sweep
  end

  * ----------------------------------------------------------------------------
  * Decision
  * ----------------------------------------------------------------------------

  if trim_step eq 1
    if trim_table[31] le trim_table[0]
      echo "Error: trim: the cutoff does not rise from code 0 to code 31"
      set trim_fail = 1
      break
    end
    if trim_table[0] gt trim_target
      echo "trim: 2 MHz lies below the cutoff at code 0, so code 0 is taken"
      let trim_chosen = 0
      set trim_done = 1
      set trim_clamped = 1
    end
    if trim_table[31] lt trim_target
      echo "trim: 2 MHz lies above the cutoff at code 31, so code 31 is taken"
      let trim_chosen = 31
      set trim_done = 1
      set trim_clamped = 1
    end
  end

  if trim_step ge 2
    if trim_step le 6
      if trim_table[trim_try] le trim_target
        let trim_low = trim_try
      end
    end
  end

  if trim_step eq 6
    if trim_low eq 31
      let trim_chosen = 31
      set trim_done = 1
      set trim_clamped = 1
    end
  end

  * A tie goes to the lower code
  if trim_step eq 7
    let trim_chosen = trim_low
    if abs(trim_table[trim_low + 1] - trim_target) lt abs(trim_table[trim_low] - trim_target)
      let trim_chosen = trim_low + 1
    end
  end

  if trim_step eq 9
    set trim_done = 1
  end
  if $trim_done = 1
    break
  end
  let trim_step = trim_step + 1
end

* ----------------------------------------------------------------------------
* Bracket of 2 MHz
* ----------------------------------------------------------------------------

* A collapsed stretch of codes can still straddle 2 MHz in one jump, so the
* step across 2 MHz must also stay within four times the mean step from
* code 0 to code 31.
if $trim_fail = 0
  if $trim_done = 1
    if $trim_clamped = 0
      repeat 1
        let trim_below = trim_chosen - 1 + (trim_chosen eq 0)
        let trim_above = trim_chosen + 1 - (trim_chosen eq 31)
        if trim_table[trim_below] gt trim_table[trim_chosen] or trim_table[trim_chosen] gt trim_table[trim_above]
          echo "Error: trim: the cutoff does not rise through code $&trim_chosen and its neighbours"
          set trim_fail = 1
          break
        end
        let trim_other = trim_above
        if trim_table[trim_chosen] gt trim_target
          let trim_other = trim_below
        end
        let trim_gap = (trim_table[trim_chosen] - trim_target)*(trim_table[trim_other] - trim_target)
        if trim_other eq trim_chosen or trim_gap gt 0
          echo "Error: trim: code $&trim_chosen and its neighbours do not bracket 2 MHz"
          set trim_fail = 1
          break
        end
        let trim_jump = abs(trim_table[trim_other] - trim_table[trim_chosen])
        let trim_mean = (trim_table[31] - trim_table[0])/31
        if trim_jump gt 4*trim_mean
          let trim_jump_mhz = trim_jump/1e6
          echo "Error: trim: the cutoff jumps $&trim_jump_mhz MHz across 2 MHz next to code $&trim_chosen, so the response has collapsed"
          set trim_fail = 1
          break
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Chosen code
* ----------------------------------------------------------------------------

if $trim_fail = 0
  if $trim_done = 0
    echo "Error: trim: the search ended without a code"
    set trim_fail = 1
  end
end

if $trim_fail = 0
  alterparam code = $&trim_chosen
  reset
  setplot const
  let trim_code = trim_chosen
  setplot $trim_start
  echo "code = $&trim_code"
end

.endc

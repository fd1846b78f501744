* ----------------------------------------------------------------------------
* copy_error.ctl  Copy error of a current mirror at one operating point
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

set copy_error_fail = 1
set copy_error_plot = $curplot
repeat 1

  set copy_error_have = "$?&copy_input"
  if $copy_error_have = 0
    echo "Error: copy_error: no vector copy_input"
    break
  end
  set copy_error_have = "$?&copy_output"
  if $copy_error_have = 0
    echo "Error: copy_error: no vector copy_output"
    break
  end
  set copy_error_have = "$?&const.copy_error_worst"
  if $copy_error_have = 0
    echo "Error: copy_error: no vector copy_error_worst in the const plot"
    break
  end

  if length(copy_input) ne 1 or length(copy_output) ne 1
    echo "Error: copy_error: copy_input and copy_output must be single values"
    break
  end

  * NaN fails every comparison, so it fails these too
  if (abs(copy_input) le 1e300) eq 0 or (abs(copy_output) le 1e300) eq 0
    echo "Error: copy_error: copy_input or copy_output is not a number"
    break
  end
  if abs(copy_input) lt 1e-15
    echo "Error: copy_error: copy_input carries no current"
    break
  end

  * ----------------------------------------------------------------------------
  * Error in percent, signed
  * ----------------------------------------------------------------------------

  let copy_error_found = (abs(copy_output)/abs(copy_input) - 1)*100

  set copy_error_fail = 0
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

* The running worst is the largest magnitude. A failed call removes it, so
* a later print of it fails too.
setplot const
if $copy_error_fail = 0
  let copy_error_call = {$copy_error_plot}.copy_error_found
  if abs(copy_error_call) gt copy_error_worst
    let copy_error_worst = abs(copy_error_call)
  end
else
  set copy_error_have = "$?&copy_error_worst"
  if $copy_error_have = 1
    unlet copy_error_worst
  end
end
setplot $copy_error_plot

if $copy_error_fail = 0
  echo "copy_error: $&const.copy_error_call"
end

.endc

* ----------------------------------------------------------------------------
* stability_diagnostics.sp  Transconductance, bandwidth and phase echoes
* ----------------------------------------------------------------------------

* Gm is the current into the output short per input volt, from terminal
* quantities only, so the same bench can judge an extracted core.

.control
let peak_resp = i(vout) / (v(inp) - v(inn))
let gm_mag    = abs(peak_resp)
let gm_low    = gm_mag[0]
let band      = gm_low / sqrt(2)

* First crossing of the -3 dB level, and the phase at 2 MHz
let n     = length(gm_mag)
let k     = 0
let f3    = 0
let phase = 0
while k < n
  let f = real(frequency[k])
  if f <= 2e6
    let phase = 180 / pi * cph(peak_resp)[k]
  end
  if f3 = 0
    if gm_mag[k] < band
      let f3 = f
    end
  end
  let k = k + 1
end

let gm_us  = gm_low * 1e6
let f3_mhz = f3 / 1e6
echo "gm_us: $&gm_us"
echo "gm_phase_2mhz_deg: $&phase"
if f3 > 0
  echo "gm_f3db_mhz: $&f3_mhz"
else
  echo "gm_f3db_mhz: above 20"
end
.endc

Short-circuit transconductance of the ota
* ----------------------------------------------------------------------------
* stability.sp  Peaking of the ota transconductance, codes 0 and 31
* ----------------------------------------------------------------------------

.include ../spice/ota.sp

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param itail = 2.8u
.param inbs  = 30n
.param vcm   = 0.85

vsup   vdd    0      {vdd}

* Drive and output short
vcm    cm     0      {vcm}
vin    drive  cm     dc 0 ac 1m
rinp   drive  inp    1k
rinn   cm     inn    1k
vout   out    0      {vcm}

* Tail sink
itail  vdd    tref   {itail}
rtail  tref   0      10meg
XMT1 tref tref 0    0    sky130_fd_pr__nfet_01v8    w=10   l=1    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
XMT2 tail tref 0    0    sky130_fd_pr__nfet_01v8    w=10   l=1    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58

* Follower sink line
* The source resistance is 1 GOhm, because 10 MOhm would draw twice the
* 30 nA line current.
inbs   vdd    nbs    {inbs}
rnbs   nbs    0      1g
XMB  nbs  nbs  0    0    sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

xdut   vdd 0 inp inn out tail nbs ota

.save v(inp) v(inn) i(vout)

* ----------------------------------------------------------------------------
* Response and peaking
* ----------------------------------------------------------------------------

.control
setplot const
let peaking_worst = -1000

foreach code 0 31
  if $code = 0
    alterparam itail = 2.8u
  else
    alterparam itail = 9.9u
  end
  reset
  ac dec 50 10k 1g

  * Gm is the current into the output short per input volt, from terminal
  * quantities only, so the same bench can judge an extracted core
  let gm_ac   = i(vout) / (v(inp) - v(inn))
  let gm_mag  = abs(gm_ac)
  let gm_low  = gm_mag[0]
  let gm_sign = real(gm_ac[0])
  let peak    = 20 * log10(vecmax(gm_mag) / gm_low)
  if gm_sign <= 0
    echo "gm_sign_code$code: inverted"
    let peak = 1000
  end

  * first crossing of the -3 dB level, and the phase at 2 MHz
  let band  = gm_low / sqrt(2)
  let n     = length(gm_mag)
  let k     = 0
  let f3    = 0
  let phase = 0
  while k < n
    let here = gm_mag[k]
    let f    = real(frequency[k])
    if f <= 2e6
      let phase = 180 / pi * cph(gm_ac)[k]
    end
    if f3 = 0
      if here < band
        let f3 = f
      end
    end
    let k = k + 1
  end
  let gm_us  = gm_low * 1e6
  let f3_mhz = f3 / 1e6
  echo "gm_us_code$code: $&gm_us"
  echo "gm_phase_2mhz_deg_code$code: $&phase"
  echo "peaking_db_code$code: $&peak"
  if f3 > 0
    echo "gm_f3db_mhz_code$code: $&f3_mhz"
  else
    echo "gm_f3db_mhz_code$code: above 1000"
  end

  set response = $curplot
  set peak_text = "$&peak"
  setplot const
  if $peak_text > peaking_worst
    let peaking_worst = $peak_text
  end
  setplot $response
end

echo "gm_peaking_db = $&const.peaking_worst"
.endc

.end

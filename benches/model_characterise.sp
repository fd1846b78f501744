Transconductor admittances for the Verilog-A model
* ----------------------------------------------------------------------------
* model_characterise.sp  Admittances of one ota at each listed code
* ----------------------------------------------------------------------------

* corner.sp, cells.sp and codes.sp are written into the run folder by the
* model benches, which run this deck there.
.include corner.sp
.include cells.sp
.include ../spice/ota_wells.sp
.include codes.sp

.param code      = 0
.param vcm       = 0.85
.param drive_inp = 0
.param drive_inn = 0
.param drive_out = 0

* Trim bits, LSB first
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ----------------------------------------------------------------------------
* Bias, as in the stability bench
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg

xbias  vdd 0 iref nref nbs                                    bias_gen
xdac   vdd 0 nref trim0 trim1 trim2 trim3 trim4
+      tail spare2 spare3 spare4                              trim_dac

vt0    trims0 0      {bit0*vdd}
vt1    trims1 0      {bit1*vdd}
vt2    trims2 0      {bit2*vdd}
vt3    trims3 0      {bit3*vdd}
vt4    trims4 0      {bit4*vdd}
rt0    trims0 trim0  1k
rt1    trims1 trim1  1k
rt2    trims2 trim2  1k
rt3    trims3 trim3  1k
rt4    trims4 trim4  1k

* The spare tails sink from the common-mode source, so the DAC carries all
* four currents as it does in the filter
rsp2   cm     spare2 1k
rsp3   cm     spare3 1k
rsp4   cm     spare4 1k
vcm    cm     0      {vcm}

* ----------------------------------------------------------------------------
* Ota with every signal pin held at vcm
* ----------------------------------------------------------------------------

* Each pin is held by a source of its own, so one AC run gives a column of
* the admittance matrix. In the filter one input always sits at vcm.
vinp   inp    0      dc {vcm} ac {drive_inp}
vinn   inn    0      dc {vcm} ac {drive_inn}
vout   out    0      dc {vcm} ac {drive_out}

xdut   vdd 0 inp inn out tail nbs d1 d4                      ota
xwells vdd 0 tail d1 d4                                      ota_wells

* ----------------------------------------------------------------------------
* Admittance columns at each code
* ----------------------------------------------------------------------------

* Of the three points, 10 kHz and 2 MHz are printed. The transconductance
* is read at 10 kHz and the rest is fitted at 2 MHz, the trimmed cutoff.
* Each line holds the code, the driven pin, the frequency, then the
* currents into out and into the driven pin as real and imaginary parts.
.control
foreach model_code $model_codes
  alterparam code = $model_code

  foreach model_drive inp inn out
    alterparam drive_inp = 0
    alterparam drive_inn = 0
    alterparam drive_out = 0
    alterparam drive_$model_drive = 1
    reset
    ac lin 3 10k 2meg
    let y_out = -i(vout)
    let y_in  = -i(v$model_drive)

    let point = 0
    repeat 2
      let f      = real(frequency[point])
      let out_re = real(y_out[point])
      let out_im = imag(y_out[point])
      let in_re  = real(y_in[point])
      let in_im  = imag(y_in[point])
      echo "admittance: $model_code $model_drive $&f $&out_re $&out_im $&in_re $&in_im"
      let point = point + 2
    end
  end
end
.endc

.end

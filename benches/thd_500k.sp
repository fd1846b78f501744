* Duntra distortion inside the passband
* ----------------------------------------------------------------------------
* thd_500k.sp  THD of a 100 mVpp 500 kHz tone
* ----------------------------------------------------------------------------

.param tone = 500k
.include thd_tone.sp
.end

* Duntra distortion at the trimmed code
* ----------------------------------------------------------------------------
* thd.sp  THD of a 100 mVpp 200 kHz tone
* ----------------------------------------------------------------------------

.param tone = 200k
.include thd_tone.sp
.end

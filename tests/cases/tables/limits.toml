# ----------------------------------------------------------------------------
# limits.toml  Rows and corners of the table generator tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.4
temp    = 0

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.6
temp    = 70

[[spec]]
name   = "cutoff_trimmed"
figure = "ac.fc_mhz"
min    = 1.92
max    = 2.08
unit   = "MHz"
about  = "Cutoff after trim"

[[spec]]
name   = "cutoff_code0"
figure = "range.fc_code0_mhz"
max    = 1.8
unit   = "MHz"
at     = {temp = [0.0, 70.0]}
about  = "Cutoff at code 0"

[[spec]]
name   = "cutoff_code31"
figure = "range.fc_code31_mhz"
min    = 2.2
unit   = "MHz"
at     = {temp = [0.0, 70.0]}
about  = "Cutoff at code 31"

[[spec]]
name    = "noise"
figure  = "noise.vn_uvrms"
max     = 200.0
unit    = "uV"
corners = ["tt"]
reason  = "typical corner only"
about   = "Output noise"

[[spec]]
name    = "passband_gain_mismatch"
figure  = "ac.gain_db"
min     = -1.0
max     = 1.0
unit    = "dB"
samples = 3
about   = "Passband gain in every sample"

[[spec]]
name   = "level_shift_loops"
figure = "stability.loop_overshoot_pct"
max    = 10.0
unit   = "%"
about  = "Loop overshoot"

[[spec]]
name   = "startup"
figure = "startup.settle_us"
max    = 100.0
unit   = "us"
about  = "Settling time"

[[spec]]
name   = "model_agreement"
figure = "model.fc_error_pct"
min    = -3.0
max    = 3.0
unit   = "%"
about  = "Model cutoff error"

[[spec]]
name      = "offset_sigma"
figure    = "offset.vos_mv"
max       = 5.0
unit      = "mV"
samples   = 30
statistic = "sigma"
stretch   = true
about     = "Offset sigma"

[[spec]]
name   = "mirror_stability"
figure = "stability.gm_peaking_db"
max    = 1.0
unit   = "dB"
about  = "Transconductance peaking"

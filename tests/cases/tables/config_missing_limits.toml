# ----------------------------------------------------------------------------
# config.toml  Configuration of the table generator tests
# ----------------------------------------------------------------------------

include = "tests/cases/tables/limits_absent.toml"

[library]
cells     = ["ota", "bias_gen", "trim_dac", "out_buffer"]
schematic = "spice/{cell}.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name   = "pfet_saturation"
figure = "headroom.pfet_margin_mv"
min    = 0
unit   = "mV"
about  = "Least pfet margin"

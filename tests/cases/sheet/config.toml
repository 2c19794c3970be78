include = "tests/cases/sheet/limits.toml"

[[spec]]
name = "wlgen_step"
about = "average step of the underdrive generator over its 16 codes"
figure = "wlrange.vwl_step_mv"
unit = "mV"
min = 20
max = 40

[[spec]]
name = "decoder_read_level"
about = "overshoot of the read wordline above the underdrive rail"
figure = "decoder.wl_read_over_mv"
unit = "mV"
max = 30

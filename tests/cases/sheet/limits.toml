kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a hard macro judged by its own benches"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
params = {vret = 0.8, proc = 0}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vret = 0.75, proc = 1}

[[spec]]
name = "function_corners"
about = "checkerboard and its inverse written and read back, every corner"
figure = "pattern.bit_errors"
max = 0

[[spec]]
name = "read_access"
about = "read access, clock to valid output, extracted periphery"
figure = "access.t_access_ns"
unit = "ns"
max = 5.0
corners = ["slow"]
at = {temp = [-40, 85]}
reason = "the specification sets read access at the slow corner"

[[spec]]
name = "read_margin"
about = "read noise margin at the die's code, sigma over mean"
figure = "read_margin.rnm_mv"
max = 0.2
samples = 200
statistic = "sigma/mean"

[[spec]]
name = "hold_low_node"
about = "low storage node in retention, every sample"
figure = "hold.v_low_mv"
unit = "mV"
max = 80
samples = 200

[[spec]]
name = "retention_leakage"
about = "VRET plus VDD current in retention, divided over 256 bits"
figure = "retention.i_per_bit_pa"
unit = "pA"
max = 500

[[spec]]
name = "model_bitline"
about = "model against transistors, bitline differential at sense time"
figure = "model.bl_error_pct"
unit = "%"
max = 15

[[spec]]
name = "retention_leakage_stretch"
about = "VRET plus VDD current in retention, stretch"
figure = "retention.i_per_bit_pa"
unit = "pA"
max = 200
stretch = true

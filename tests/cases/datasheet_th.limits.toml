# Synthetic limits for tests/test_datasheet.py (not the specification's): two corners and a few
# rows of each sort the datasheet prints. Written for the test; its figures are made up.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "settle"
figure = "settle.settle_ns"
max = 80
unit = "ns"
about = "settling"

[[spec]]
name = "settle_mismatch"
figure = "settle.settle_ns"
max = 80
unit = "ns"
samples = 3
about = "settling under mismatch"

[[spec]]
name = "snr"
figure = "noise.snr_db"
min = 67
unit = "dB"
at = {temp = 125}
about = "SNR estimate"

[[spec]]
name = "power"
figure = "sfdr.power_mw"
max = 2.5
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "power"

[[spec]]
name = "model_settle"
figure = "model.settle_err_pct"
max = 10
unit = "%"
corners = ["tt"]
reason = "typical only"
about = "model against transistors"

[[spec]]
name = "settle_stretch"
figure = "settle.settle_ns"
max = 50
unit = "ns"
corners = ["tt"]
stretch = true
reason = "stretch"
about = "settling stretch goal"

[[spec]]
name = "settle_cu0"
figure = "settle_cu0.settle_ns"
unit = "ns"
stretch = true
about = "settling with C_U = 0"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
unit = "mV"
samples = 3
statistic = "sigma"
stretch = true
about = "offset sigma"

[[spec]]
name = "area"
figure = "ota_core.area_um2"
unit = "um2"
stretch = true
about = "area"

# Synthetic configuration of a drawn core for tests/test_datasheet.py. Written for the test.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "core_gain_tt"
figure = "core_ac.gain_db"
min = 90
unit = "dB"
corners = ["tt"]
reason = "typical only"
about = "gain of the core"

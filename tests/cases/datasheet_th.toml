# Synthetic configuration for tests/test_datasheet.py: the limits of datasheet_th.limits.toml
# plus two own rows. Written for the test; nothing here is the project's.
include = "tests/cases/datasheet_th.limits.toml"

[[spec]]
name = "cm"
figure = "settle.cm_mv"
min = -1
max = 1
unit = "mV"
about = "output CM error"

[[spec]]
name = "doublet_ratio_n"
figure = "boost.doublet_ratio_n"
min = 1.4
max = 3
about = "doublet placement"

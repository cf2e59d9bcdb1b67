include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "unit_current"
figure = "unit_bias.i_unit_ma"
min = 0.19
max = 0.31
unit = "mA"
about = "current of one on pass unit"

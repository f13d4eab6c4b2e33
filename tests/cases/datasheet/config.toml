include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "display"
figure = "display.shift_pct"
max = 10
unit = "%"
about = "display shift"

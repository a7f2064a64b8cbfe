include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "idd_wide"
figure = "idd.supply_ua"
max = 1000.0
about = "supply, wide"

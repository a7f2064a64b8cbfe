include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "idd_wide"
figure = "idd.supply_ua"
max = 1000.0
about = "supply, wide"

[[spec]]
name = "dc_mean_wide"
figure = "dc.mean_err_pct"
max = 1.0
about = "|mean code - DC input|, wide"

[[spec]]
name = "agree_wide"
figure = "dc.agree_err_pct"
max = 0.5
about = "model against transistors, mean code, wide"

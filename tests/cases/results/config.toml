include = "tests/cases/results/limits.toml"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
about = "routing and DRC violations after the flow"

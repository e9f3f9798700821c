include = "tests/cases/limits_case.toml"

[library]
levels = {A = ["vdd - 0.25", "vdd"]}

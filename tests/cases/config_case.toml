include = "tests/cases/limits_case.toml"

[library]
levels = {A = ["vdd - 0.3", "vdd"], Y = [0.8, "vdd - 0.05"]}
legal = "A ^ A_N"
bias = {VBN = "open", PDN = "vdd"}
fixture = "iref 0 VBN 100u\nxref VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2"

[[cell]]
name = "tocml_other_1"
legal = "1"

[[corner]]
name = "typical"
lib = ["views/lib/tocml_typical.lib"]

# A sign-off configuration for the margin table reader's tests: it includes
# limits.toml and adds a row, a bench with a multi-line cell list and a fault.
include = "tests/cases/margins/limits.toml"

[[spec]]
name = "seeds"
figure = "vco.seeds_pct"   # a comment after a value
min = 10
unit = "%"
corners = ["typical"]
about = "A row of the configuration itself"

[[bench]]
name = "vco"
command = "tclsh benches/vco.tcl"
cell = ["vco_stage", "replica_bias",
        "bias"]
minutes = 60

[[fault]]
name = "a_fault"
patch = "tests/faults/a.patch"
fails = "spec:seeds"

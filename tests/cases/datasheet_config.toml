# benches of a small configuration, two of them without corners
include = "signoff/sample.limits.toml"

[library]
cells = ["csa", "cds"]

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "gain"
deck = "benches/gain.sp"
post = "tclsh scripts/gain.tcl"

[[bench]]
name = "seq_sim"
command = "tclsh scripts/seq_sim.tcl"
no_corners = "logic with ideal delays"

[[bench]]
name = "seq_flow"
command = "tclsh scripts/seq_flow.tcl"
no_corners = "the flow times its own corners"
minutes = 30

[[fault]]
patch = "tests/faults/some.patch"
fails = "spec:band"

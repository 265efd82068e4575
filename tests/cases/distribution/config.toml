include = "limits.toml"

[library]
cells = ["licta"]

[spice]
options = "method=gear reltol=1e-4"

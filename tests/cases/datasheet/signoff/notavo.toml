include = "signoff/notavo.limits.toml"

[library]
cells = ["bias", "ea", "pass"]
schematic = "build/{cell}.spice"

[[cell]]
name = "ea"
layout = "build/layout/ea.gds"
extracted = "build/extracted/ea_merged.spice"

kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["ea"]
schematic = "build/{cell}.spice"
layout = ""

[[cell]]
name = "ea"
layout = "build/layout/ea.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ea_gain"
about = "Gain of ea from FB to GATE at 10 Hz"
figure = "ea_gain.ea_gain_db"
cell = "ea"
min = 56
unit = "dB"

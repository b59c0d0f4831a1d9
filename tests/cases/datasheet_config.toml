include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "stretch_peak"
figure = "tlp15.vdd5_peak_v"
max = 6.5
unit = "V"
about = "1.5 A TLP peak"
stretch = true

[[spec]]
name = "leakage"
figure = "idle.idd5_ua"
max = 2.0
unit = "uA"
about = "leakage at ff_hot"
corners = ["ff_hot"]

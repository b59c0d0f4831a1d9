kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 105

[[spec]]
name = "peak"
figure = "hbm.vdd5_peak_v"
max = 7.0
unit = "V"
about = "HBM peak | both temperatures"
at = {temp = [-40, 105]}

[[spec]]
name = "current"
figure = "tlp.clamp_current_a"
min = 1.0
unit = "A"
about = "TLP current"

[[spec]]
name = "settle"
figure = "glitch.settle_ns"
max = 200
unit = "ns"
about = "glitch settling"
samples = 3
corners = ["tt", "ff_hot"]

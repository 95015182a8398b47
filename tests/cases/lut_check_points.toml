# Points of the table check (python -m boma.gmid.check), in the order of check.POINTS, check.GRID_POINTS and
# check.NOISE_POINTS. w is the total width of the device. A point without process and temp is at tt, 27 C.

# OFF THE GRID
[[points]]
device = "nfet_01v8_lvt"
l = 1.0
w = 20.0
nf = 10
vds = 0.6125
vsb = 0.1
vgs = 0.6375

[[points]]
device = "pfet_01v8_lvt"
l = 1.4
w = 20.0
nf = 10
vds = 0.6125
vsb = 0.1
vgs = 0.6375

[[points]]
device = "nfet_01v8_lvt"
l = 0.7
w = 8.0
nf = 2
vds = 0.3125
vsb = 0.3
gm_id = 12.0

[[points]]
device = "pfet_01v8_lvt"
l = 2.8
w = 2.8
nf = 4
vds = 0.4125
vsb = 0.5
gm_id = 15.0

[[points]]
device = "nfet_01v8_lvt"
l = 2.0
w = 2.1
nf = 3
vds = 0.9125
vsb = 0.0
vgs = 0.5125

[[points]]
device = "pfet_01v8_lvt"
l = 0.45
w = 16.0
nf = 4
vds = 0.2125
vsb = 0.2
vgs = 0.8125

# ON THE GRID
[[grid_points]]
device = "nfet_01v8_lvt"
l = 1.0
w = 20.0
nf = 10
vds = 0.6
vsb = 0.0
vgs = 0.625

[[grid_points]]
device = "pfet_01v8_lvt"
l = 2.8
w = 2.8
nf = 4
vds = 0.4
vsb = 0.4
vgs = 0.6

[[grid_points]]
device = "nfet_01v8_lvt"
l = 0.5
w = 4.0
nf = 1
vds = 0.9
vsb = 0.2
vgs = 0.75

[[grid_points]]
device = "pfet_01v8_lvt"
l = 0.4
w = 0.7
nf = 1
vds = 0.3
vsb = 0.0
vgs = 0.55

# NOISE
[[noise_points]]
device = "nfet_01v8_lvt"
l = 1.0
w = 2.0
nf = 1
vds = 0.6
vsb = 0.2
vgs = 0.6

[[noise_points]]
device = "pfet_01v8_lvt"
l = 1.0
w = 2.0
nf = 1
vds = 0.6
vsb = 0.2
vgs = 0.6

[[noise_points]]
device = "pfet_01v8_lvt"
l = 0.5
w = 7.0
nf = 10
vds = 0.6
vsb = 0.2
vgs = 0.53
process = "ff"
temp = -40.0

[[noise_points]]
device = "pfet_01v8_lvt"
l = 0.5
w = 25.9
nf = 37
vds = 0.6
vsb = 0.2
vgs = 0.53
process = "ff"
temp = -40.0

# Sizes of the first cut, from a hand calculation; cells/opamp_shared.spice and the layout are made from this file.
cell = "opamp_shared"
ports = ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]

# BIAS
[device.mb]
kind = "nfet"
d = "ibias"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 4

[device.m5]
kind = "nfet"
d = "tail"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 12

[device.mbn]
kind = "nfet"
d = "vbpc"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 4

[device.mbc]
kind = "pfet"
d = "vbpc"
g = "vbpc"
s = "vdd"
b = "vdd"
l = 1.0
w = 1.0
nf = 8

[device.mbn2]
kind = "nfet"
d = "vbp"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 2

[device.mbp]
kind = "pfet"
d = "vbx"
g = "vbp"
s = "vdd"
b = "vdd"
l = 2.0
w = 2.0
nf = 6

[device.mbpc]
kind = "pfet"
d = "vbp"
g = "vbpc"
s = "vbx"
b = "vdd"
l = 0.35
w = 2.0
nf = 6

[device.mpbn]
kind = "pfet"
d = "vbnc"
g = "vbp"
s = "vdd"
b = "vdd"
l = 2.0
w = 2.0
nf = 6

[device.mbnc]
kind = "nfet"
d = "vbnc"
g = "vbnc"
s = "vss"
b = "vss"
l = 2.0
w = 0.7
nf = 1

# INPUT PAIR
[device.m1a]
kind = "nfet"
d = "fn"
g = "inp"
s = "tail"
b = "vss"
l = 1.0
w = 2.0
nf = 6

[device.m1b]
kind = "nfet"
d = "fp"
g = "inn"
s = "tail"
b = "vss"
l = 1.0
w = 2.0
nf = 6

# FOLDED CASCODE
[device.m2a]
kind = "pfet"
d = "fn"
g = "vbp"
s = "vdd"
b = "vdd"
l = 2.0
w = 2.0
nf = 36

[device.m2b]
kind = "pfet"
d = "fp"
g = "vbp"
s = "vdd"
b = "vdd"
l = 2.0
w = 2.0
nf = 36

[device.m4a]
kind = "pfet"
d = "s1n"
g = "vbpc"
s = "fn"
b = "vdd"
l = 0.35
w = 2.0
nf = 18

[device.m4b]
kind = "pfet"
d = "s1p"
g = "vbpc"
s = "fp"
b = "vdd"
l = 0.35
w = 2.0
nf = 18

[device.m8a]
kind = "nfet"
d = "x8a"
g = "cmn"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 6

[device.m8b]
kind = "nfet"
d = "x8b"
g = "cmn"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 6

[device.m9a]
kind = "nfet"
d = "s1n"
g = "vbnc"
s = "x8a"
b = "vss"
l = 0.5
w = 2.0
nf = 6

[device.m9b]
kind = "nfet"
d = "s1p"
g = "vbnc"
s = "x8b"
b = "vss"
l = 0.5
w = 2.0
nf = 6

# SECOND STAGE
[device.m6a]
kind = "pfet"
d = "outp"
g = "s1n"
s = "vdd"
b = "vdd"
l = 1.0
w = 4.0
nf = 28

[device.m6b]
kind = "pfet"
d = "outn"
g = "s1p"
s = "vdd"
b = "vdd"
l = 1.0
w = 4.0
nf = 28

[device.m7a]
kind = "nfet"
d = "outp"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 40

[device.m7b]
kind = "nfet"
d = "outn"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 40

# COMPENSATION
[device.cca]
kind = "mim"
top = "fn"
bottom = "outp"
w = 17.0
l = 17.0

[device.ccb]
kind = "mim"
top = "fp"
bottom = "outn"
w = 17.0
l = 17.0

# CMFB SENSE AND REFERENCE DIVIDERS
[device.rsa]
kind = "res_high"
p = "outp"
n = "cms"
b = "vss"
l = 75.0
segments = 10

[device.rsb]
kind = "res_high"
p = "outn"
n = "cms"
b = "vss"
l = 75.0
segments = 10

[device.rsu]
kind = "res_high"
p = "vdd"
n = "cms"
b = "vss"
l = 75.0
segments = 10

[device.rra]
kind = "res_high"
p = "vcm"
n = "cmr"
b = "vss"
l = 75.0
segments = 10

[device.rrb]
kind = "res_high"
p = "vcm"
n = "cmr"
b = "vss"
l = 75.0
segments = 10

[device.rru]
kind = "res_high"
p = "vdd"
n = "cmr"
b = "vss"
l = 75.0
segments = 10

[device.csa]
kind = "mim"
top = "cms"
bottom = "outp"
w = 5.0
l = 5.0

[device.csb]
kind = "mim"
top = "cms"
bottom = "outn"
w = 5.0
l = 5.0

[device.csu]
kind = "mim"
top = "cms"
bottom = "vdd"
w = 3.0
l = 3.0

# the reference node cmr held at (2 vcm + vdd)/3 at high frequency too, in the ratio of its divider
[device.cdu]
kind = "mim"
top = "cmr"
bottom = "vdd"
w = 14.0
l = 14.0

[device.cda]
kind = "mim"
top = "cmr"
bottom = "vcm"
w = 20.0
l = 20.0

# CMFB AMPLIFIER
[device.mc5]
kind = "nfet"
d = "tc"
g = "ibias"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 6

[device.mc1]
kind = "nfet"
d = "cmn"
g = "cms"
s = "tc"
b = "vss"
l = 1.0
w = 2.0
nf = 16

[device.mc2]
kind = "nfet"
d = "cmq"
g = "cmr"
s = "tc"
b = "vss"
l = 1.0
w = 2.0
nf = 16

[device.mpa]
kind = "pfet"
d = "cmy"
g = "vbp"
s = "vdd"
b = "vdd"
l = 2.0
w = 2.0
nf = 18

[device.mpac]
kind = "pfet"
d = "cmn"
g = "vbpc"
s = "cmy"
b = "vdd"
l = 0.35
w = 2.0
nf = 18

[device.mpb]
kind = "pfet"
d = "cmz"
g = "vbp"
s = "vdd"
b = "vdd"
l = 2.0
w = 2.0
nf = 18

[device.mpbc]
kind = "pfet"
d = "cmq"
g = "vbpc"
s = "cmz"
b = "vdd"
l = 0.35
w = 2.0
nf = 18

[device.mc7]
kind = "nfet"
d = "x7"
g = "cmn"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 3

[device.mc8]
kind = "nfet"
d = "x8"
g = "cmq"
s = "vss"
b = "vss"
l = 2.0
w = 2.0
nf = 3

[device.mc7c]
kind = "nfet"
d = "cmn"
g = "vbnc"
s = "x7"
b = "vss"
l = 0.5
w = 2.0
nf = 3

[device.mc8c]
kind = "nfet"
d = "cmq"
g = "vbnc"
s = "x8"
b = "vss"
l = 0.5
w = 2.0
nf = 3

# Points of the review of the landed tables (design review, findings 17, 18 and 21), each at the table length
# nearest the review's. review gives the error that the review measured against a direct .op.

[[case]]
name = "pfet_ff_cold_7_fingers"
device = "pfet_01v8_lvt"
process = "ff"
temp = -40.0
review_l = 0.411
l = 0.4
w = 28.0
nf = 7
vgs = 0.428
vds = 0.971
vsb = 0.221
review = "ID/W +8.65 %, gm/ID -5.13 % at L 0.411 um"

[[case]]
name = "nfet_ss_8_fingers"
device = "nfet_01v8_lvt"
process = "ss"
temp = 27.0
review_l = 0.368
l = 0.35
w = 32.0
nf = 8
vgs = 0.578
vds = 0.910
vsb = 0.343
review = "ID/W -4.43 %, fT -3.91 % at L 0.368 um"

[[case]]
name = "pfet_tt_low_vds"
device = "pfet_01v8_lvt"
process = "tt"
temp = 27.0
review_l = 3.508
l = 4.0
w = 12.0
nf = 6
vgs = 0.540
vds = 0.094
vsb = 0.161
review = "fT -2.78 % at L 3.508 um"

* Test sets with the next stage's capacitor empty. Every slot has the provisional i2 set, and its first state starts at
* +0.45 V with Ci holding +0.02 V and ends near +0.50 V.
* CAPACITOR SETS PER SIDE
.param cs_i2=0.25p cdac_i2=0.25p ci_i2=0.50p cnext_i2=0.35p
.param cs_i3=0.25p cdac_i3=0.25p ci_i3=0.50p cnext_i3=0.35p
.param cs_i4=0.25p cdac_i4=0.25p ci_i4=0.50p cnext_i4=0.35p

* SETTLE BAND
.param dvo_i2=0.48 dvo_i3=0.48 dvo_i4=0.48

* START STATES
.param xprev_i2_1=0.45 xheld_i2_1=0.02 xin_i2_1=-0.24 xdac_i2_1=1.2 xnext_i2_1=0
.param xprev_i2_2=0.1 xheld_i2_2=0.3 xin_i2_2=0.2 xdac_i2_2=-0.4 xnext_i2_2=0
.param xprev_i2_3=-0.2 xheld_i2_3=-0.1 xin_i2_3=-0.1 xdac_i2_3=0.3 xnext_i2_3=0
.param xprev_i3_1=0.45 xheld_i3_1=0.02 xin_i3_1=-0.24 xdac_i3_1=1.2 xnext_i3_1=0
.param xprev_i3_2=0.1 xheld_i3_2=0.3 xin_i3_2=0.2 xdac_i3_2=-0.4 xnext_i3_2=0
.param xprev_i3_3=-0.2 xheld_i3_3=-0.1 xin_i3_3=-0.1 xdac_i3_3=0.3 xnext_i3_3=0
.param xprev_i4_1=0.45 xheld_i4_1=0.02 xin_i4_1=-0.24 xdac_i4_1=1.2 xnext_i4_1=0
.param xprev_i4_2=0.1 xheld_i4_2=0.3 xin_i4_2=0.2 xdac_i4_2=-0.4 xnext_i4_2=0
.param xprev_i4_3=-0.2 xheld_i4_3=-0.1 xin_i4_3=-0.1 xdac_i4_3=0.3 xnext_i4_3=0

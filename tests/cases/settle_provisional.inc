* Test sets with the provisional capacitor sets and the same three start states in every slot, the slowest in the middle.
* CAPACITOR SETS PER SIDE
.param cs_i2=0.25p cdac_i2=0.25p ci_i2=0.50p cnext_i2=0.35p
.param cs_i3=0.25p cdac_i3=0.25p ci_i3=0.50p cnext_i3=0.35p
.param cs_i4=0.25p cdac_i4=0.25p ci_i4=0.50p cnext_i4=0.15p

* SETTLE BAND
.param dvo_i2=0.3 dvo_i3=0.3 dvo_i4=0.3

* START STATES
.param xprev_i2_1=0.52 xheld_i2_1=-0.1 xin_i2_1=0.2 xdac_i2_1=-0.6 xnext_i2_1=0
.param xprev_i2_2=0.5 xheld_i2_2=-0.2 xin_i2_2=-0.2 xdac_i2_2=-0.4 xnext_i2_2=0
.param xprev_i2_3=-0.1 xheld_i2_3=0.1 xin_i2_3=0.4 xdac_i2_3=-0.3 xnext_i2_3=0
.param xprev_i3_1=0.52 xheld_i3_1=-0.1 xin_i3_1=0.2 xdac_i3_1=-0.6 xnext_i3_1=0
.param xprev_i3_2=0.5 xheld_i3_2=-0.2 xin_i3_2=-0.2 xdac_i3_2=-0.4 xnext_i3_2=0
.param xprev_i3_3=-0.1 xheld_i3_3=0.1 xin_i3_3=0.4 xdac_i3_3=-0.3 xnext_i3_3=0
.param xprev_i4_1=0.52 xheld_i4_1=-0.1 xin_i4_1=0.2 xdac_i4_1=-0.6 xnext_i4_1=0
.param xprev_i4_2=0.5 xheld_i4_2=-0.2 xin_i4_2=-0.2 xdac_i4_2=-0.4 xnext_i4_2=0
.param xprev_i4_3=-0.1 xheld_i4_3=0.1 xin_i4_3=0.4 xdac_i4_3=-0.3 xnext_i4_3=0

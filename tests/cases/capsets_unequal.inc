* Test capacitor sets and start states that differ in every slot and state, so that a slot or state reading another's value shows.
* CAPACITOR SETS PER SIDE
.param cs_i2=0.25p cdac_i2=0.25p ci_i2=0.50p cnext_i2=0.35p
.param cs_i3=0.20p cdac_i3=0.30p ci_i3=0.40p cnext_i3=0.25p
.param cs_i4=0.15p cdac_i4=0.20p ci_i4=0.60p cnext_i4=0.10p

* SETTLE BAND
.param dvo_i2=0.3 dvo_i3=0.2 dvo_i4=-0.4

* START STATES
* The slowest state is the first in i2, the last in i3 and the middle one in i4.
.param xprev_i2_1=0.5 xheld_i2_1=-0.2 xin_i2_1=-0.3 xdac_i2_1=-0.3 xnext_i2_1=0
.param xprev_i2_2=-0.1 xheld_i2_2=0.15 xin_i2_2=0.2 xdac_i2_2=-0.1 xnext_i2_2=0
.param xprev_i2_3=0.25 xheld_i2_3=0.32 xin_i2_3=-0.4 xdac_i2_3=0.2 xnext_i2_3=0
.param xprev_i3_1=-0.3 xheld_i3_1=0.1 xin_i3_1=0.2 xdac_i3_1=-0.1 xnext_i3_1=0
.param xprev_i3_2=0.2 xheld_i3_2=0.05 xin_i3_2=-0.1 xdac_i3_2=0.15 xnext_i3_2=0
.param xprev_i3_3=0.4 xheld_i3_3=-0.25 xin_i3_3=0.3 xdac_i3_3=-0.4 xnext_i3_3=0
.param xprev_i4_1=0.2 xheld_i4_1=0.42 xin_i4_1=-0.3 xdac_i4_1=-0.6 xnext_i4_1=0.42
.param xprev_i4_2=-0.45 xheld_i4_2=0.3 xin_i4_2=0.6 xdac_i4_2=0.3 xnext_i4_2=0.3
.param xprev_i4_3=0.35 xheld_i4_3=-0.1 xin_i4_3=-0.2 xdac_i4_3=0.5 xnext_i4_3=-0.1

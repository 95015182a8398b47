* Test capacitor sets and slot states that differ in every slot, so that a slot reading another's value shows.
.param cs_i2=0.25p cdac_i2=0.25p ci_i2=0.50p cnext_i2=0.35p
.param cs_i3=0.20p cdac_i3=0.30p ci_i3=0.40p cnext_i3=0.25p
.param cs_i4=0.15p cdac_i4=0.20p ci_i4=0.60p cnext_i4=0.10p

* differential output step, previous slot's output and own held state
.param dvo_i2=0.3 xprev_i2=0.5 xheld_i2=-0.2
.param dvo_i3=0.2 xprev_i3=-0.3 xheld_i3=0.1
.param dvo_i4=-0.4 xprev_i4=0.2 xheld_i4=0.4

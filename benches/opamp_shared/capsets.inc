* Provisional capacitor sets per side, held here until the loop plan generates this file.
.param cs_i2=0.25p cdac_i2=0.25p ci_i2=0.50p cnext_i2=0.35p
.param cs_i3=0.25p cdac_i3=0.25p ci_i3=0.50p cnext_i3=0.35p
.param cs_i4=0.25p cdac_i4=0.25p ci_i4=0.50p cnext_i4=0.15p

* differential output step, previous slot's output and own held state
.param dvo_i2=0.3 xprev_i2=0.5 xheld_i2=-0.2
.param dvo_i3=0.3 xprev_i3=0.5 xheld_i3=-0.2
.param dvo_i4=0.3 xprev_i4=0.5 xheld_i4=-0.2

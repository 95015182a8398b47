.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param gm=0.5m
.param ro=20meg
.param co=50f
.param cin=10f
.param isup=100u

* OUTPUT CURRENTS
Bip vss outp i={gm/2}*(v(inp)-v(inn))
Bin vss outn i={-gm/2}*(v(inp)-v(inn))

* OUTPUT LOAD
* The outputs have no stiff source, so every load capacitor on them sets the time constant.
Bcm cm vss v=v(vcm)
Rop outp cm {ro}
Ron outn cm {ro}
Cop outp cm {co}
Con outn cm {co}

* INPUTS AND SUPPLY
Cinp inp vss {cin}
Cinn inn vss {cin}
Isup vdd vss {isup}
Rbias ibias vss 10k
.ends

.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param vos=0
.param dcm=0

* GAIN STAGE
Bd d vss v=1e4*(v(inp)-v(inn)+{vos})

* OUTPUTS
* The output common mode sits dcm away from vcm.
Bcm cm vss v=v(vcm)+{dcm}
Eop outp cm d vss 0.5
Eon outn cm d vss -0.5

* BIAS
Rbias ibias vss 10k
Rdd vdd vss 1meg
.ends

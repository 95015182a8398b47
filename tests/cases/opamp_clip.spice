.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e5
.param vhigh=1
.param vlow=1
.param vos=0
.param isup=100u

* GAIN STAGE
B1 vss n1 i={a1}*(v(inp)-v(inn)+{vos})
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* CLIPPING OUTPUTS
Bclip nc vss v=v(n1) > 0 ? {vhigh}*tanh(v(n1)/{vhigh}) : {vlow}*tanh(v(n1)/{vlow})
Bp outp vss v=v(vcm)+v(nc)/2
Bn outn vss v=v(vcm)-v(nc)/2

* INPUTS AND SUPPLY
Cinp inp vss 10f
Cinn inn vss 10f
Isup vdd vss {isup}
Rbias ibias vss 10k
.ends

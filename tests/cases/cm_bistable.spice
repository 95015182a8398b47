.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e4
.param cmoff=2m
.param vlow=-0.4
.param steep=50

* GAIN STAGE
B1 vss n1 i={a1}*(v(inp)-v(inn))
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* COMMON MODE
* A smooth latch of the output common mode holds two stable states, cmoff and cmoff+vlow from
* vcm, with an unstable one between. The start of the DC solution decides which one it finds.
Bcm cm vss v=v(vcm)+{cmoff}+{vlow/2}*(1-tanh({steep}*((v(outp)+v(outn))/2-v(vcm)-{cmoff}-{vlow/2})))

* OUTPUTS
Bp tp vss v=v(cm)+v(n1)/2
Bn tn vss v=v(cm)-v(n1)/2
Rp tp outp 1
Rn tn outn 1

* INPUTS AND SUPPLY
Cinp inp vss 10f
Cinn inn vss 10f
Isup vdd vss 100u
Rbias ibias vss 10k
.ends

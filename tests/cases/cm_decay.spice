.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e6
.param kcm=0.1
.param tau=15n
.param cmoff=0

* GAIN STAGE
B1 vss n1 i={a1}*(v(inp)-v(inn))
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* COMMON-MODE KICK
* A high-pass of the differential output, so every step of the output kicks the common mode
* by kcm times the step, which then decays with the time constant tau.
Bk k vss v={kcm}*v(n1)
Ck k h {tau/1k}
Rh h vss 1k

* OUTPUTS
Bcm cm vss v=v(vcm)+{cmoff}+v(h)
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

.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e4
.param a2=1
.param p2=1e12
.param r2=1
.param cin=10f
.param vos=0
.param cmoff=0
.param cmslope=0
.param isup=100u

* GAIN STAGES
B1 vss n1 i={a1}*(v(inp)-v(inn)+{vos})
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}
B2 vss n2 i={a2}*v(n1)
R2 n2 vss 1
C2 n2 vss {1/(6.283185307179586*p2)}

* OUTPUTS
Bcm cm vss v=v(vcm)+{cmoff}+{cmslope}*v(outp,outn)
Bp tp vss v=v(cm)+v(n2)/2
Bn tn vss v=v(cm)-v(n2)/2
Rp tp outp {r2}
Rn tn outn {r2}

* INPUTS AND SUPPLY
Cinp inp vss {cin}
Cinn inn vss {cin}
Isup vdd vss {isup}
Rbias ibias vss 10k
.ends

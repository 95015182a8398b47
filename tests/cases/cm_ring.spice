.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e6
.param kcm=0.1
.param fring=40e6
.param qring=1.5

* GAIN STAGE
B1 vss n1 i={a1}*(v(inp)-v(inn))
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* COMMON-MODE KICK
* A series RLC driven by kcm times the differential output. The voltage across the inductor
* rings at fring with quality factor qring after every step of the output.
Bk k vss v={kcm}*v(n1)
Ck k r {1/(6.283185307179586*fring*qring*1k)}
Rk r l 1k
Lk l vss {qring*1k/(6.283185307179586*fring)}

* OUTPUTS
Bcm cm vss v=v(vcm)+v(l)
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

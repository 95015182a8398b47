.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e4
.param r2=1
.param cin=10f
.param acm=1.5e3
.param rc1=1
.param pc1=1e4
.param pc2=100e6
.param polarity=1

* GAIN STAGE
B1 vss n1 i={a1}*(v(inp)-v(inn))
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* COMMON-MODE LOOP
* cmn carries acm times the error through a pole at pc1, or through a right-half-plane pole when
* rc1 is negative. A second pole at pc2 follows before the outputs.
Bcms cms vss v=(v(outp)+v(outn)+v(vdd))/3
Bcmr cmr vss v=(2*v(vcm)+v(vdd))/3
Bc1 vss cmn i={acm}*(v(cmr)-v(cms))
Rc1 cmn vss {rc1}
Cc1 cmn vss {1/(6.283185307179586*pc1)}
Bc2 vss c2 i=v(cmn)
Rc2 c2 vss 1
Cc2 c2 vss {1/(6.283185307179586*pc2)}

* DC REFERENCE
* vcm reaches the outputs only through the loop, because its copy here is low-passed far below
* any frequency of the sweep.
Eref ref vss vcm vss 1
Rref ref refl 1g
Cref refl vss 1

* OUTPUTS
Bcm cm vss v=v(refl)+{polarity}*v(c2)
Bp tp vss v=v(cm)+v(n1)/2
Bn tn vss v=v(cm)-v(n1)/2
Rp tp outp {r2}
Rn tn outn {r2}

* INPUTS AND SUPPLY
Cinp inp vss {cin}
Cinn inn vss {cin}
Isup vdd vss 100u
Rbias ibias vss 10k
.ends

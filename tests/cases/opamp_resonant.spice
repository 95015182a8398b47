.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e4
.param f2=100e6
.param q2=4
.param isup=100u

* GAIN STAGES
B1 vss n1 i={a1}*(v(inp)-v(inn))
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* A series RLC from a 1 ohm source gives a pole pair at f2 with quality factor q2.
B2 m vss v=v(n1)
R2 m r 1
L2 r n2 {q2/(6.283185307179586*f2)}
C2 n2 vss {1/(q2*6.283185307179586*f2)}

* OUTPUTS
Bp tp vss v=v(vcm)+v(n2)/2
Bn tn vss v=v(vcm)-v(n2)/2
Rp tp outp 1
Rn tn outn 1

* INPUTS AND SUPPLY
Cinp inp vss 10f
Cinn inn vss 10f
Isup vdd vss {isup}
Rbias ibias vss 10k
.ends

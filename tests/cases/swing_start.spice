.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param a1=1e4
.param p1=1e5
.param vclip=0.95

* GAIN STAGE
B1 vss n1 i={a1}*(v(inp)-v(inn))
R1 n1 vss 1
C1 n1 vss {1/(6.283185307179586*p1)}

* CLIPPING OUTPUTS
* The outputs are driven through 1 Ohm, so a nodeset can hold them while the DC solution starts.
Bclip nc vss v={vclip}*tanh(v(n1)/{vclip})
Bp tp vss v=v(vcm)+v(nc)/2
Bn tn vss v=v(vcm)-v(nc)/2
Rp tp outp 1
Rn tn outn 1

* START GUARD
* The argument of ln is negative while the outputs sit near 0 V with vcm up, as they do when
* the DC solution starts from zero. ngspice then prints an error, as it does when a start
* overflows the voltage coefficient of a kit resistor.
Bguard guard vss v=ln(1+3*(v(outp)+v(outn)-v(vcm)))
Rguard guard vss 1

* INPUTS AND SUPPLY
Cinp inp vss 10f
Cinn inn vss 10f
Isup vdd vss 100u
Rbias ibias vss 10k
.ends

.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param gcm=1m
.param vlatch=0.2
.param ifix=0
.param icm=300u

* COMMON MODE
* Each output has stable points at vcm and at vss, split by vlatch. The large capacitors keep
* the kick from the testbench's load below vlatch.
Bp vss outp i={gcm}*v(outp)*(v(outp)-{vlatch})*(v(vcm)-v(outp))
Cp outp vss 10p
Bn vss outn i={gcm}*v(outn)*(v(outn)-{vlatch})*(v(vcm)-v(outn))
Cn outn vss 10p

* SUPPLY CURRENT
* icm scales with the output common mode, a bias that is off while the outputs are.
Bsup vdd vss i={ifix}+{icm}*(v(outp)+v(outn))/1.1

* INPUTS AND BIAS
Cinp inp vss 10f
Cinn inn vss 10f
Rbias ibias vss 10k
.ends

.subckt opamp_shared inp inn outp outn vcm ibias vdd vss
.param taup=0.3u
.param taun=0.3u
.param taui=0.3u
.param offp=0
.param offn=0
.param isup=300u
.param vfull=1.2

* OUTPUTS
* Each output follows vcm through its own RC lag, plus a fixed offset.
Ep dp vss vcm vss 1
Rp dp lp 1k
Cp lp vss {taup/1k}
Bp outp vss v=v(lp)+{offp}
En dn vss vcm vss 1
Rn dn ln 1k
Cn ln vss {taun/1k}
Bn outn vss v=v(ln)+{offn}

* SUPPLY CURRENT
Ei di vss vdd vss {1/vfull}
Ri di li 1k
Ci li vss {taui/1k}
Bsup vdd vss i={isup}*v(li)

* INPUTS AND BIAS
Cinp inp vss 10f
Cinn inn vss 10f
Rbias ibias vss 10k
.ends

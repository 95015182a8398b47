* BIAS
.param vcm=0.55 vcmi=0.9 iref=10u

* DC SOLUTION
* Each deck solves its operating point from one of two starts (nodeset_on: the nodeset at the
* expected outputs, or at zero), checks where it landed and tries the other start once. Either
* start alone lands, for a few corners and samples, on a solution with internal nodes hundreds
* of volts outside the rails. A deck tries first the start whose misses have been silent on the
* cell so far, because a start that overflows a kit resistor's voltage coefficient prints an
* ngspice error, which voids the run.
.param nodeset_on=1

* CLOCKS AND SWITCHES
.param vclk=1 tedge=0.1n
.model swi sw vt=0.5 vh=0 ron=50 roff=1e11

* OUTPUT SERVO
* The servo's low-pass is far slower than any run, so it sets the operating point and then
* holds the inputs still until its switches open.
.subckt hold inp inn outp outn vcmi on params: target=0
Bdrive d 0 v=10*({target}-v(outp,outn))
Rlp d s 1g
Clp s 0 1
Ep dp vcmi s 0 0.5
En dn vcmi s 0 -0.5
Sp dp inp on 0 swi
Sn dn inn on 0 swi
.ends

* ideal switched-capacitor loop of plans/audio4.json, written by boma.loop.deck
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.model swm sw vt=0.5 vh=0 ron=100 roff=1e12
.model swl sw vt=0.5 vh=0 ron=100 roff=1e12
.ic v(bit)=1 v(qh)=1
vck0 ck0 0 pulse(0 1 9.500000e-10 1.0e-10 1.0e-10 6.300417e-08 1.953125e-07)
vck1 ck1 0 pulse(0 1 6.605417e-08 1.0e-10 1.0e-10 6.300417e-08 1.953125e-07)
vck2 ck2 0 pulse(0 1 1.311583e-07 1.0e-10 1.0e-10 6.300417e-08 1.953125e-07)
vck3 ck3 0 pulse(0 1 9.500000e-10 1.0e-10 1.0e-10 9.555625e-08 1.953125e-07)
vck4 ck4 0 pulse(0 1 9.860625e-08 1.0e-10 1.0e-10 9.555625e-08 1.953125e-07)
vck5 ck5 0 pulse(0 1 6.605417e-08 1.0e-10 1.0e-10 1.281083e-07 1.953125e-07)
vck6 ck6 0 pulse(0 1 1.311583e-07 1.0e-10 1.0e-10 1.281083e-07 1.953125e-07)
vck7 ck7 0 pulse(0 1 9.500000e-10 1.0e-10 1.0e-10 1.281083e-07 1.953125e-07)
bin in 0 v = 6.014247e-01 * sin(1.256637e+05 * (floor(time / 1.953125e-07) * 1.953125e-07 + 9.665625e-08))
e1 o1 0 0 g1 1e+08
ci1 g1 o1 1.000000e-12
esh osh 0 0 gsh 1e+08
ci2 a2 b2 1.000000e-12
s1 a2 gsh ck0 0 swm
s2 b2 osh ck0 0 swm
ci3 a3 b3 1.000000e-12
s3 a3 gsh ck1 0 swm
s4 b3 osh ck1 0 swm
ci4 a4 b4 1.000000e-12
s5 a4 gsh ck2 0 swm
s6 b4 osh ck2 0 swm
cs1 s1t s1b 6.229785e-14
s7 s1t in ck3 0 swm
s8 s1b 0 ck3 0 swm
s9 s1t 0 ck4 0 swm
s10 s1b g1 ck4 0 swm
eoshn oshn 0 osh 0 -1
cr1 r1t r1b 4.132433e-16
s11 r1t oshn ck0 0 swm
s12 r1b 0 ck0 0 swm
s13 r1t 0 ck4 0 swm
s14 r1b g1 ck4 0 swm
cd1 d1t d1b 6.229785e-14
bd1 d1v 0 v = 1.200000e+00 * (2 * u(v(bit)) - 1)
s15 d1t d1v ck4 0 swm
s16 d1b g1 ck4 0 swm
s17 d1t 0 ck3 0 swm
s18 d1b 0 ck3 0 swm
cs2 s2t s2b 1.684926e-13
s19 s2t o1 ck4 0 swm
s20 s2b 0 ck4 0 swm
s21 s2t 0 ck0 0 swm
s22 s2b gsh ck0 0 swm
cd2 d2t d2b 8.976085e-14
bd2 d2v 0 v = 1.200000e+00 * (2 * u(v(bit)) - 1)
s23 d2t d2v ck0 0 swm
s24 d2b gsh ck0 0 swm
s25 d2t 0 ck5 0 swm
s26 d2b 0 ck5 0 swm
cs3 s3t s3b 3.617792e-13
s27 s3t osh ck0 0 swm
s28 s3b 0 ck0 0 swm
s29 s3t 0 ck1 0 swm
s30 s3b gsh ck1 0 swm
cr3 r3t r3b 9.779695e-16
s31 r3t oshn ck2 0 swm
s32 r3b 0 ck2 0 swm
s33 r3t 0 ck1 0 swm
s34 r3b gsh ck1 0 swm
cd3 d3t d3b 1.545863e-13
bd3 d3v 0 v = 1.200000e+00 * (2 * u(v(bit)) - 1)
s35 d3t d3v ck1 0 swm
s36 d3b gsh ck1 0 swm
s37 d3t 0 ck6 0 swm
s38 d3b 0 ck6 0 swm
cs4 s4t s4b 4.567538e-13
s39 s4t osh ck1 0 swm
s40 s4b 0 ck1 0 swm
s41 s4t 0 ck2 0 swm
s42 s4b gsh ck2 0 swm
cd4 d4t d4b 1.571951e-13
bd4 d4v 0 v = 1.200000e+00 * (2 * u(v(bit)) - 1)
s43 d4t d4v ck2 0 swm
s44 d4b gsh ck2 0 swm
s45 d4t 0 ck7 0 swm
s46 d4b 0 ck7 0 swm
s47 qh osh ck2 0 swm
cq qh 0 1e-13
bdec dec 0 v = 2 * u(v(qh)) - 1
vlat lat 0 pulse(0 1 6.460417e-08 1.0e-10 1.0e-10 9.000000e-10 1.953125e-07)
s48 bit dec lat 0 swl
cbit bit 0 1e-12
.control
tran 0.5n 5.898438e-05 0 1n uic
let x1 = v(o1)
let x2 = v(b2)-v(a2)
let x3 = v(b3)-v(a3)
let x4 = v(b4)-v(a4)
wrdata waves.txt x1 x2 x3 x4 v(bit)
.endc
.end

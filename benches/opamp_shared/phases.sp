opamp_shared phases: differential loop gain of each slot by double injection
.include ../../cells/opamp_shared.spice
.include capsets.inc
.include bias.inc

* SLOT NETWORK
* The inductors bias the summing nodes from a unity DC servo and are open at the sweep's
* frequencies, so an offset cannot rail the outputs.
.subckt loop xa xb outp outn vcmi params: cs=0.25p cdac=0.25p ci=0.5p cn=0.35p
Cia xa outp {ci}
Cib xb outn {ci}
Csa xa vcmi {cs}
Csb xb vcmi {cs}
Cda xa vcmi {cdac}
Cdb xb vcmi {cdac}
Cna outp vcmi {cn}
Cnb outn vcmi {cn}
Ea sa vcmi outp outn 0.5
Eb sb vcmi outn outp 0.5
La xa sa 1g
Lb xb sb 1g
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}

* INJECTION
* Each loop is broken between the summing node (xa, xb) and the op-amp input (inn, inp). The
* series sources inject voltage, the shunt sources current, and the zero sources read the
* current into the op-amp.

* INTEGRATOR 2
Iref2 vdd ibias2 {iref}
xamp2 inp2 inn2 outp2 outn2 vcm ibias2 vdd 0 opamp_shared
xloop2 xa2 xb2 outp2 outn2 vcmi loop cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2}
.nodeset v(outp2)={nodeset_on*vcm} v(outn2)={nodeset_on*vcm}
Vva2 ja2 xa2 dc 0 ac -0.5
Vvb2 jb2 xb2 dc 0 ac 0.5
Iia2 0 ja2 dc 0 ac 0
Iib2 0 jb2 dc 0 ac 0
Vma2 ja2 inn2 0
Vmb2 jb2 inp2 0

* INTEGRATOR 3
Iref3 vdd ibias3 {iref}
xamp3 inp3 inn3 outp3 outn3 vcm ibias3 vdd 0 opamp_shared
xloop3 xa3 xb3 outp3 outn3 vcmi loop cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3}
.nodeset v(outp3)={nodeset_on*vcm} v(outn3)={nodeset_on*vcm}
Vva3 ja3 xa3 dc 0 ac -0.5
Vvb3 jb3 xb3 dc 0 ac 0.5
Iia3 0 ja3 dc 0 ac 0
Iib3 0 jb3 dc 0 ac 0
Vma3 ja3 inn3 0
Vmb3 jb3 inp3 0

* INTEGRATOR 4
Iref4 vdd ibias4 {iref}
xamp4 inp4 inn4 outp4 outn4 vcm ibias4 vdd 0 opamp_shared
xloop4 xa4 xb4 outp4 outn4 vcmi loop cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4}
.nodeset v(outp4)={nodeset_on*vcm} v(outn4)={nodeset_on*vcm}
Vva4 ja4 xa4 dc 0 ac -0.5
Vvb4 jb4 xb4 dc 0 ac 0.5
Iia4 0 ja4 dc 0 ac 0
Iib4 0 jb4 dc 0 ac 0
Vma4 ja4 inn4 0
Vmb4 jb4 inp4 0

.control
* OPERATING POINT
* Each AC run below solves the same DC point again from the nodeset that worked here.
foreach nodeset 0 1
  alterparam nodeset_on=$nodeset
  reset
  op
  let off = 0
  foreach k 2 3 4
    if abs(v(outp$k)-v(outn$k)) > 0.05 or abs((v(outp$k)+v(outn$k))/2-v(vcm)) > 0.1
      let off = 1
    end
  end
  if off = 0
    break
  end
end

if off = 1
  echo "error: no DC solution at the common-mode point"
else
  * VOLTAGE INJECTION
  ac dec 100 1k 10g
  set vplot = $curplot
  let tv2 = -(v(xb2)-v(xa2))/(v(jb2)-v(ja2))
  let tv3 = -(v(xb3)-v(xa3))/(v(jb3)-v(ja3))
  let tv4 = -(v(xb4)-v(xa4))/(v(jb4)-v(ja4))

  * CURRENT INJECTION
  alter vva2 acmag=0
  alter vvb2 acmag=0
  alter vva3 acmag=0
  alter vvb3 acmag=0
  alter vva4 acmag=0
  alter vvb4 acmag=0
  alter iia2 acmag=-0.5
  alter iib2 acmag=0.5
  alter iia3 acmag=-0.5
  alter iib3 acmag=0.5
  alter iia4 acmag=-0.5
  alter iib4 acmag=0.5
  ac dec 100 1k 10g

  * LOOP GAIN
  * T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = inet/iamp, written so that an op-amp input that
  * draws no current gives T = Tv instead of a division by zero.
  let tv = {$vplot}.tv2
  let inet = i(vvb2)-i(vva2)
  let iamp = i(vmb2)-i(vma2)
  let loop2 = (tv*inet-iamp)/(tv*iamp+inet+2*iamp)
  let tv = {$vplot}.tv3
  let inet = i(vvb3)-i(vva3)
  let iamp = i(vmb3)-i(vma3)
  let loop3 = (tv*inet-iamp)/(tv*iamp+inet+2*iamp)
  let tv = {$vplot}.tv4
  let inet = i(vvb4)-i(vva4)
  let iamp = i(vmb4)-i(vma4)
  let loop4 = (tv*inet-iamp)/(tv*iamp+inet+2*iamp)

  * MARGINS
  * The last fall through unity counts, in case the gain dips below one and recovers on the way.
  let loop_mag = mag(loop2)
  let loop_deg = 180/pi*cph(loop2)
  meas ac f_cross_i2 when loop_mag=1 fall=last
  meas ac phase_i2 find loop_deg at=$&f_cross_i2
  let pm_deg_i2 = 180+phase_i2
  let f_cross_mhz_i2 = f_cross_i2/1e6
  print pm_deg_i2 f_cross_mhz_i2

  let loop_mag = mag(loop3)
  let loop_deg = 180/pi*cph(loop3)
  meas ac f_cross_i3 when loop_mag=1 fall=last
  meas ac phase_i3 find loop_deg at=$&f_cross_i3
  let pm_deg_i3 = 180+phase_i3
  let f_cross_mhz_i3 = f_cross_i3/1e6
  print pm_deg_i3 f_cross_mhz_i3

  let loop_mag = mag(loop4)
  let loop_deg = 180/pi*cph(loop4)
  meas ac f_cross_i4 when loop_mag=1 fall=last
  meas ac phase_i4 find loop_deg at=$&f_cross_i4
  let pm_deg_i4 = 180+phase_i4
  let f_cross_mhz_i4 = f_cross_i4/1e6
  print pm_deg_i4 f_cross_mhz_i4
end
.endc
.end

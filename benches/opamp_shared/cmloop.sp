opamp_shared cmloop: common-mode loop gain of each slot, read at the CMFB diode node cmn
.include ../../cells/opamp_shared.spice
.include capsets.inc
.include bias.inc

* SLOT NETWORK
* The inductors bias the summing nodes from a unity DC servo and are open at the sweep's
* frequencies, so the differential loop stays closed through Ci as in the slot.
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
Vcm vcm 0 dc {vcm} ac 1
Vcmi vcmi 0 {vcmi}

* INJECTION
* The sense divider sits inside the cell between the outputs and cms, so the loop cannot be
* broken from here. It is read at cmn, the CMFB diode node that drives the sinks m8a, m8b, from
* two runs. With vcm driving the CMFB pair, the outputs over cmn give the forward part. With
* equal currents into both outputs, cmn over the outputs gives the return part. The ratio
* v(cms)/(v(cmr)-v(cms)) is no substitute, because the pair's tail and gate capacitance carry
* vcm to cms directly (15 deg too much margin on the schematic).

* INTEGRATOR 2
Iref2 vdd ibias2 {iref}
xamp2 xb2 xa2 outp2 outn2 vcm ibias2 vdd 0 opamp_shared
xloop2 xa2 xb2 outp2 outn2 vcmi loop cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2}
Iop2 0 outp2 dc 0 ac 0
Ion2 0 outn2 dc 0 ac 0
.nodeset v(outp2)={nodeset_on*vcm} v(outn2)={nodeset_on*vcm}

* INTEGRATOR 3
Iref3 vdd ibias3 {iref}
xamp3 xb3 xa3 outp3 outn3 vcm ibias3 vdd 0 opamp_shared
xloop3 xa3 xb3 outp3 outn3 vcmi loop cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3}
Iop3 0 outp3 dc 0 ac 0
Ion3 0 outn3 dc 0 ac 0
.nodeset v(outp3)={nodeset_on*vcm} v(outn3)={nodeset_on*vcm}

* INTEGRATOR 4
Iref4 vdd ibias4 {iref}
xamp4 xb4 xa4 outp4 outn4 vcm ibias4 vdd 0 opamp_shared
xloop4 xa4 xb4 outp4 outn4 vcmi loop cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4}
Iop4 0 outp4 dc 0 ac 0
Ion4 0 outn4 dc 0 ac 0
.nodeset v(outp4)={nodeset_on*vcm} v(outn4)={nodeset_on*vcm}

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
  * FORWARD PART
  ac dec 100 1k 1g
  set fplot = $curplot
  let fwd2 = (v(outp2)+v(outn2))/(2*v(xamp2.cmn))
  let fwd3 = (v(outp3)+v(outn3))/(2*v(xamp3.cmn))
  let fwd4 = (v(outp4)+v(outn4))/(2*v(xamp4.cmn))

  * RETURN PART
  alter vcm acmag=0
  alter iop2 acmag=0.5
  alter ion2 acmag=0.5
  alter iop3 acmag=0.5
  alter ion3 acmag=0.5
  alter iop4 acmag=0.5
  alter ion4 acmag=0.5
  ac dec 100 1k 1g

  * MARGINS
  * A loop that starts below unity, or is still above it at the sweep's end, has no margin and
  * stops the run. The last fall through unity counts. The sweep ends at 1 GHz, because above a
  * few hundred MHz the extracted couplings carry vcm and the output currents past cmn, and the
  * product rises again while the loop itself stays near -36 dB. The output common mode also
  * feeds back positively through the summing nodes and the input pair's tail, so the loop starts
  * near -180 deg, on either side of the phase's cut. The margin is brought into [-180, 180).
  let loop_cm = -{$fplot}.fwd2*2*v(xamp2.cmn)/(v(outp2)+v(outn2))
  let loop_mag = mag(loop_cm)
  let loop_deg = 180/pi*cph(loop_cm)
  if loop_mag[0] <= 1 or loop_mag[length(loop_mag)-1] >= 1
    echo "error: the common-mode loop of integrator 2 has no unity crossing"
  else
    meas ac f_cm_i2 when loop_mag=1 fall=last
    meas ac phase_cm_i2 find loop_deg at=$&f_cm_i2
    let pm_cm_deg_i2 = 180+phase_cm_i2-360*floor((360+phase_cm_i2)/360)
    let f_cm_mhz_i2 = f_cm_i2/1e6
    print pm_cm_deg_i2 f_cm_mhz_i2
  end

  let loop_cm = -{$fplot}.fwd3*2*v(xamp3.cmn)/(v(outp3)+v(outn3))
  let loop_mag = mag(loop_cm)
  let loop_deg = 180/pi*cph(loop_cm)
  if loop_mag[0] <= 1 or loop_mag[length(loop_mag)-1] >= 1
    echo "error: the common-mode loop of integrator 3 has no unity crossing"
  else
    meas ac f_cm_i3 when loop_mag=1 fall=last
    meas ac phase_cm_i3 find loop_deg at=$&f_cm_i3
    let pm_cm_deg_i3 = 180+phase_cm_i3-360*floor((360+phase_cm_i3)/360)
    let f_cm_mhz_i3 = f_cm_i3/1e6
    print pm_cm_deg_i3 f_cm_mhz_i3
  end

  let loop_cm = -{$fplot}.fwd4*2*v(xamp4.cmn)/(v(outp4)+v(outn4))
  let loop_mag = mag(loop_cm)
  let loop_deg = 180/pi*cph(loop_cm)
  if loop_mag[0] <= 1 or loop_mag[length(loop_mag)-1] >= 1
    echo "error: the common-mode loop of integrator 4 has no unity crossing"
  else
    meas ac f_cm_i4 when loop_mag=1 fall=last
    meas ac phase_cm_i4 find loop_deg at=$&f_cm_i4
    let pm_cm_deg_i4 = 180+phase_cm_i4-360*floor((360+phase_cm_i4)/360)
    let f_cm_mhz_i4 = f_cm_i4/1e6
    print pm_cm_deg_i4 f_cm_mhz_i4
  end
end
.endc
.end

opamp_shared settle: one integrating slot per capacitor set, from the previous slot's output
.include ../../cells/opamp_shared.spice
.include capsets.inc
.include bias.inc

* TIMING
* The run goes three slots past the step so that its own final value can be read at the end.
* A fourth slot moves the settling time by less than 0.02 ns.
.param tstart=4n tslot={195.3125n/3} tstop={tstart+3*tslot} tfinal={tstop-0.2n}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tfinal={tfinal}
.csparam tbefore={tstart-tedge}
.csparam band_i2={abs(dvo_i2)/4096}
.csparam xprev_i2={xprev_i2}
.csparam band_i3={abs(dvo_i3)/4096}
.csparam xprev_i3={xprev_i3}
.csparam band_i4={abs(dvo_i4)/4096}
.csparam xprev_i4={xprev_i4}

* SLOT NETWORK
* Side a feeds back from outp to inn, side b from outn to inp. Before the slot, Ci holds xheld,
* the sampling caps sit at vcmi and the next stage's Cs is parked at vcm.
.subckt integrate inp inn outp outn vcmi vcm pre phi params: cs=0.25p cdac=0.25p ci=0.5p cn=0.35p dvo=0.3 xheld=0 tstep=4n
Bha ha 0 v=v(vcm)+{xheld/2}
Bhb hb 0 v=v(vcm)-{xheld/2}
Cia ia oa {ci}
Cib ib ob {ci}
S1a ia vcmi pre 0 swi
S1b ib vcmi pre 0 swi
S2a oa ha pre 0 swi
S2b ob hb pre 0 swi
S3a ia inn phi 0 swi
S3b ib inp phi 0 swi
S4a oa outp phi 0 swi
S4b ob outn phi 0 swi

Csa ta ba {cs}
Csb tb bb {cs}
Cda ta da {cdac}
Cdb tb db {cdac}
S5a ta vcmi pre 0 swi
S5b tb vcmi pre 0 swi
S6a ta inn phi 0 swi
S6b tb inp phi 0 swi
Vba ba vcm pulse(0 {ci*dvo/(2*(cs+cdac))} {tstep-tedge/2} {tedge} {tedge} 1 2)
Vbb bb vcm pulse(0 {-ci*dvo/(2*(cs+cdac))} {tstep-tedge/2} {tedge} {tedge} 1 2)
Vda da vcm pulse(0 {ci*dvo/(2*(cs+cdac))} {tstep-tedge/2} {tedge} {tedge} 1 2)
Vdb db vcm pulse(0 {-ci*dvo/(2*(cs+cdac))} {tstep-tedge/2} {tedge} {tedge} 1 2)

Cna na vcmi {cn}
Cnb nb vcmi {cn}
S7a na vcm pre 0 swi
S7b nb vcm pre 0 swi
S8a na outp phi 0 swi
S8b nb outn phi 0 swi
.ends

* SUPPLIES AND CLOCKS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vhold hold 0 pulse({vclk} 0 {tstart-2n-tedge/2} {tedge} {tedge} 1 2)
Vpre pre 0 pulse({vclk} 0 {tstart-1n-tedge/2} {tedge} {tedge} 1 2)
Vphi phi 0 pulse(0 {vclk} {tstart-tedge/2} {tedge} {tedge} 1 2)

* INTEGRATOR 2
Iref2 vdd ibias2 {iref}
xamp2 inp2 inn2 outp2 outn2 vcm ibias2 vdd 0 opamp_shared
xhold2 inp2 inn2 outp2 outn2 vcmi hold hold target={xprev_i2}
xnet2 inp2 inn2 outp2 outn2 vcmi vcm pre phi integrate cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2} dvo={dvo_i2} xheld={xheld_i2} tstep={tstart}
.nodeset v(outp2)={nodeset_on*(vcm+xprev_i2/2)} v(outn2)={nodeset_on*(vcm-xprev_i2/2)}

* INTEGRATOR 3
Iref3 vdd ibias3 {iref}
xamp3 inp3 inn3 outp3 outn3 vcm ibias3 vdd 0 opamp_shared
xhold3 inp3 inn3 outp3 outn3 vcmi hold hold target={xprev_i3}
xnet3 inp3 inn3 outp3 outn3 vcmi vcm pre phi integrate cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3} dvo={dvo_i3} xheld={xheld_i3} tstep={tstart}
.nodeset v(outp3)={nodeset_on*(vcm+xprev_i3/2)} v(outn3)={nodeset_on*(vcm-xprev_i3/2)}

* INTEGRATOR 4
Iref4 vdd ibias4 {iref}
xamp4 inp4 inn4 outp4 outn4 vcm ibias4 vdd 0 opamp_shared
xhold4 inp4 inn4 outp4 outn4 vcmi hold hold target={xprev_i4}
xnet4 inp4 inn4 outp4 outn4 vcmi vcm pre phi integrate cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4} dvo={dvo_i4} xheld={xheld_i4} tstep={tstart}
.nodeset v(outp4)={nodeset_on*(vcm+xprev_i4/2)} v(outn4)={nodeset_on*(vcm-xprev_i4/2)}

.control
foreach nodeset 1 0
  alterparam nodeset_on=$nodeset
  reset
  * tight enough for a 73 uV band on a 1 V move, and gear because the trapezoidal rule can stall
  * on a time step too small at an ideal switch's edge. The band crossing is interpolated
  * between time points, and a 100 ps limit keeps it within 0.05 ns of a 25 ps one.
  option reltol=1e-6 method=gear
  tran 10p $&tstop 0 100p
  let off = 0
  foreach k 2 3 4
    if abs(v(outp$k)[0]-v(outn$k)[0]-xprev_i$k) > 10m or abs((v(outp$k)[0]+v(outn$k)[0])/2-v(vcm)[0]) > 0.1
      let off = 1
    end
  end
  if off = 0
    break
  end
end

if off = 1
  echo "error: no DC solution at the held outputs"
else
  let vod_i2 = v(outp2)-v(outn2)
  meas tran vod_start_i2 find vod_i2 at=$&tbefore
  meas tran vod_final_i2 find vod_i2 at=$&tfinal
  if abs(vod_start_i2-xprev_i2) > 10m
    echo "error: integrator 2 does not start from the previous slot's output"
  else
    let error_i2 = abs(vod_i2-vod_final_i2)/band_i2
    meas tran tcross_i2 when error_i2=1 cross=last from=$&tstart
    let t_settle_ns_i2 = (tcross_i2-tstart)*1e9
    print t_settle_ns_i2
  end

  let vod_i3 = v(outp3)-v(outn3)
  meas tran vod_start_i3 find vod_i3 at=$&tbefore
  meas tran vod_final_i3 find vod_i3 at=$&tfinal
  if abs(vod_start_i3-xprev_i3) > 10m
    echo "error: integrator 3 does not start from the previous slot's output"
  else
    let error_i3 = abs(vod_i3-vod_final_i3)/band_i3
    meas tran tcross_i3 when error_i3=1 cross=last from=$&tstart
    let t_settle_ns_i3 = (tcross_i3-tstart)*1e9
    print t_settle_ns_i3
  end

  let vod_i4 = v(outp4)-v(outn4)
  meas tran vod_start_i4 find vod_i4 at=$&tbefore
  meas tran vod_final_i4 find vod_i4 at=$&tfinal
  if abs(vod_start_i4-xprev_i4) > 10m
    echo "error: integrator 4 does not start from the previous slot's output"
  else
    let error_i4 = abs(vod_i4-vod_final_i4)/band_i4
    meas tran tcross_i4 when error_i4=1 cross=last from=$&tstart
    let t_settle_ns_i4 = (tcross_i4-tstart)*1e9
    print t_settle_ns_i4
  end
end
.endc
.end

opamp_shared cm: output common mode at the end of each slot in rotating operation
.include ../../cells/opamp_shared.spice
.include capsets.inc
.include bias.inc

* TIMING
* Slots i2, i3 and i4 follow each other in every period, and each switch leaves 1 ns of
* non-overlap at both edges. The sampling switches open 0.5 ns before and close 0.5 ns after.
.param ts=195.3125n tslot={ts/3} t0=3n tstop={t0+4*ts}
.param x0_i2=0.5 x0_i3=-0.2 x0_i4=0.2
.csparam tstop={tstop}
.csparam thold={t0-1.5n}
.csparam x0_i4={x0_i4}
.csparam tclose_i2={t0+3*ts+0*tslot+1n}
.csparam tclose_i3={t0+3*ts+1*tslot+1n}
.csparam tclose_i4={t0+3*ts+2*tslot+1n}
.csparam topen_i2={t0+3*ts+0*tslot+1n-tedge}
.csparam topen_i3={t0+3*ts+1*tslot+1n-tedge}
.csparam topen_i4={t0+3*ts+2*tslot+1n-tedge}
.csparam tend_i2={t0+3*ts+1*tslot-1n-tedge}
.csparam tend_i3={t0+3*ts+2*tslot-1n-tedge}
.csparam tend_i4={t0+3*ts+3*tslot-1n-tedge}

* SLOT NETWORK
* Ci keeps its integrator's state between slots with both plates open. Each period the
* bottom plates of Cs and Cdac toggle at the slot's start, so the state moves by dvo and back.
.subckt rotate inp inn outp outn vcmi vcm pre phi samp params: cs=0.25p cdac=0.25p ci=0.5p cn=0.35p dvo=0.3 x0=0 tclose=4n period=195.3125n
Bha ha 0 v=v(vcm)+{x0/2}
Bhb hb 0 v=v(vcm)-{x0/2}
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
Cda ta ba {cdac}
Cdb tb bb {cdac}
S5a ta vcmi samp 0 swi
S5b tb vcmi samp 0 swi
S6a ta inn phi 0 swi
S6b tb inp phi 0 swi
Vba ba vcm pulse({-ci*dvo/(4*(cs+cdac))} {ci*dvo/(4*(cs+cdac))} {tclose-tedge/2} {tedge} {tedge} {period-tedge} {2*period})
Vbb bb vcm pulse({ci*dvo/(4*(cs+cdac))} {-ci*dvo/(4*(cs+cdac))} {tclose-tedge/2} {tedge} {tedge} {period-tedge} {2*period})

Cna na vcmi {cn}
Cnb nb vcmi {cn}
S7a na vcm samp 0 swi
S7b nb vcm samp 0 swi
S8a na outp phi 0 swi
S8b nb outn phi 0 swi
.ends

* SUPPLIES AND CLOCKS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Iref vdd ibias {iref}
Vhold hold 0 pulse({vclk} 0 {t0-1n-tedge/2} {tedge} {tedge} 1 2)
Vpre pre 0 pulse({vclk} 0 {t0-0.5n-tedge/2} {tedge} {tedge} 1 2)
Vphi2 phi2 0 pulse(0 {vclk} {t0+0*tslot+1n-tedge/2} {tedge} {tedge} {tslot-2n-tedge} {ts})
Vphi3 phi3 0 pulse(0 {vclk} {t0+1*tslot+1n-tedge/2} {tedge} {tedge} {tslot-2n-tedge} {ts})
Vphi4 phi4 0 pulse(0 {vclk} {t0+2*tslot+1n-tedge/2} {tedge} {tedge} {tslot-2n-tedge} {ts})
Vsamp2 samp2 0 pulse({vclk} 0 {t0+0*tslot+0.5n-tedge/2} {tedge} {tedge} {tslot-1n-tedge} {ts})
Vsamp3 samp3 0 pulse({vclk} 0 {t0+1*tslot+0.5n-tedge/2} {tedge} {tedge} {tslot-1n-tedge} {ts})
Vsamp4 samp4 0 pulse({vclk} 0 {t0+2*tslot+0.5n-tedge/2} {tedge} {tedge} {tslot-1n-tedge} {ts})

* DEVICE UNDER TEST
* Before the first slot the servo holds the output at integrator 4's state, as if its slot had
* just ended.
xamp inp inn outp outn vcm ibias vdd 0 opamp_shared
xhold inp inn outp outn vcmi hold hold target={x0_i4}
.nodeset v(outp)={nodeset_on*(vcm+x0_i4/2)} v(outn)={nodeset_on*(vcm-x0_i4/2)}

* INTEGRATORS
xnet2 inp inn outp outn vcmi vcm pre phi2 samp2 rotate cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2} dvo={dvo_i2} x0={x0_i2} tclose={t0+0*tslot+1n} period={ts}
xnet3 inp inn outp outn vcmi vcm pre phi3 samp3 rotate cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3} dvo={dvo_i3} x0={x0_i3} tclose={t0+1*tslot+1n} period={ts}
xnet4 inp inn outp outn vcmi vcm pre phi4 samp4 rotate cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4} dvo={dvo_i4} x0={x0_i4} tclose={t0+2*tslot+1n} period={ts}

.control
foreach nodeset 0 1
  alterparam nodeset_on=$nodeset
  reset
  * gear, because the trapezoidal rule can stall on a time step too small at an ideal switch's
  * edge. The step limit is 1 ns, because the error control already takes fine steps at every
  * edge, and a limit of 100 ps nearly tripled the run on the extracted netlist.
  option reltol=1e-5 method=gear
  tran 10p $&tstop 0 1n
  let vocm = (v(outp)+v(outn))/2-v(vcm)
  let vod = v(outp)-v(outn)
  if abs(vod[0]-x0_i4) < 10m and abs(vocm[0]) < 0.1
    break
  end
end

meas tran vod_hold find vod at=$&thold
if abs(vod_hold-x0_i4) > 10m
  echo "error: the run does not start from integrator 4's state"
else
  * RECOVERY
  * The jump is the largest |vocm| while the switch is closed, and the recovery runs from the
  * switch closing until |vocm| stays within 10 mV to the end of the slot. A slot that ends
  * outside 10 mV prints a recovery of 1000 ns, far past any slot, so that its row fails while
  * the other figures of the run still print.
  let avocm = abs(vocm)

  * INTEGRATOR 2
  meas tran vod_end_i2 find vod at=$&tend_i2
  meas tran vocm_end_i2 find vocm at=$&tend_i2
  let cm_err_mv_i2 = 1000*abs(vocm_end_i2)
  print cm_err_mv_i2
  meas tran vod_start_i2 find vod at=$&topen_i2
  meas tran vocm_start_i2 find vocm at=$&topen_i2
  meas tran cm_jump_i2 max avocm from=$&tclose_i2 to=$&tend_i2
  let cm_jump_mv_i2 = 1000*cm_jump_i2
  if cm_jump_i2 <= 10m
    let t_cm_ns_i2 = 0
  else
    if abs(vocm_end_i2) >= 10m
      echo "integrator 2 ends its slot with the common mode outside 10 mV"
      let t_cm_ns_i2 = 1000
    else
      meas tran t_back_i2 when avocm=10m cross=last from=$&tclose_i2 to=$&tend_i2
      let t_cm_ns_i2 = 1e9*(t_back_i2-tclose_i2)
    end
  end
  print cm_jump_mv_i2 t_cm_ns_i2

  * INTEGRATOR 3
  meas tran vod_end_i3 find vod at=$&tend_i3
  meas tran vocm_end_i3 find vocm at=$&tend_i3
  let cm_err_mv_i3 = 1000*abs(vocm_end_i3)
  print cm_err_mv_i3
  meas tran vod_start_i3 find vod at=$&topen_i3
  meas tran vocm_start_i3 find vocm at=$&topen_i3
  meas tran cm_jump_i3 max avocm from=$&tclose_i3 to=$&tend_i3
  let cm_jump_mv_i3 = 1000*cm_jump_i3
  if cm_jump_i3 <= 10m
    let t_cm_ns_i3 = 0
  else
    if abs(vocm_end_i3) >= 10m
      echo "integrator 3 ends its slot with the common mode outside 10 mV"
      let t_cm_ns_i3 = 1000
    else
      meas tran t_back_i3 when avocm=10m cross=last from=$&tclose_i3 to=$&tend_i3
      let t_cm_ns_i3 = 1e9*(t_back_i3-tclose_i3)
    end
  end
  print cm_jump_mv_i3 t_cm_ns_i3

  * INTEGRATOR 4
  meas tran vod_end_i4 find vod at=$&tend_i4
  meas tran vocm_end_i4 find vocm at=$&tend_i4
  let cm_err_mv_i4 = 1000*abs(vocm_end_i4)
  print cm_err_mv_i4
  meas tran vod_start_i4 find vod at=$&topen_i4
  meas tran vocm_start_i4 find vocm at=$&topen_i4
  meas tran cm_jump_i4 max avocm from=$&tclose_i4 to=$&tend_i4
  let cm_jump_mv_i4 = 1000*cm_jump_i4
  if cm_jump_i4 <= 10m
    let t_cm_ns_i4 = 0
  else
    if abs(vocm_end_i4) >= 10m
      echo "integrator 4 ends its slot with the common mode outside 10 mV"
      let t_cm_ns_i4 = 1000
    else
      meas tran t_back_i4 when avocm=10m cross=last from=$&tclose_i4 to=$&tend_i4
      let t_cm_ns_i4 = 1e9*(t_back_i4-tclose_i4)
    end
  end
  print cm_jump_mv_i4 t_cm_ns_i4
end
.endc
.end

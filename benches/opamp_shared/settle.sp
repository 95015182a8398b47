opamp_shared settle: one integrating slot per capacitor set and start state, three start states per slot in one run
.include ../../cells/opamp_shared.spice
.include capsets.inc
.include bias.inc

* TIMING
* Each state's slot runs three slots past the step so that its own final value can be read at
* the end. A fourth slot moves the settling time by less than 0.02 ns. States 2 and 3 are each
* preceded by one slot on a copy of the previous slot, closed for 63.1 ns like every switch.
.param tslot={195.3125n/3}
.param tstart1=4n tstart2={tstart1+4*tslot+1n} tstart3={tstart2+4*tslot+1n} tstop={tstart3+3*tslot}
.csparam tslot={tslot}
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam tstart1={tstart1}
.csparam tstart2={tstart2}
.csparam tstart3={tstart3}
.csparam band_i2={abs(dvo_i2)/4096}
.csparam band_i3={abs(dvo_i3)/4096}
.csparam band_i4={abs(dvo_i4)/4096}
.csparam xprev_i2_1={xprev_i2_1}
.csparam xprev_i2_2={xprev_i2_2}
.csparam xprev_i2_3={xprev_i2_3}
.csparam xprev_i3_1={xprev_i3_1}
.csparam xprev_i3_2={xprev_i3_2}
.csparam xprev_i3_3={xprev_i3_3}
.csparam xprev_i4_1={xprev_i4_1}
.csparam xprev_i4_2={xprev_i4_2}
.csparam xprev_i4_3={xprev_i4_3}

* SLOT NETWORK
* Side a feeds back from outp to inn, side b from outn to inp, and every state is differential,
* side a minus side b. Before the slot, Ci holds xheld (output plate minus input plate), the top
* plates of Cs and Cdac sit at vcmi with their bottom plates at xin and xdac about vcm, and the
* next stage's capacitor holds xnext. The bottom plates go to vcm as the switch closes, so the
* output ends near xheld + (cs*xin + cdac*xdac)/ci.
.subckt integrate inp inn outp outn vcmi vcm pre phi params: cs=0.25p cdac=0.25p ci=0.5p cn=0.35p xheld=0 xin=0 xdac=0 xnext=0 tstep=4n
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
Vba ba vcm pulse({xin/2} 0 {tstep-tedge/2} {tedge} {tedge} 1 2)
Vbb bb vcm pulse({-xin/2} 0 {tstep-tedge/2} {tedge} {tedge} 1 2)
Vda da vcm pulse({xdac/2} 0 {tstep-tedge/2} {tedge} {tedge} 1 2)
Vdb db vcm pulse({-xdac/2} 0 {tstep-tedge/2} {tedge} {tedge} 1 2)

Bka ka 0 v=v(vcm)+{xnext/2}
Bkb kb 0 v=v(vcm)-{xnext/2}
Cna na vcmi {cn}
Cnb nb vcmi {cn}
S7a na ka pre 0 swi
S7b nb kb pre 0 swi
S8a na outp phi 0 swi
S8b nb outn phi 0 swi
.ends

* PREVIOUS SLOT
* The servo is frozen after the operating point, so it cannot set the output for states 2 and 3.
* The op-amp instead closes its loop around the previous slot's Ci, charged off-line to xprev,
* with that slot's Cs and Cdac on the summing node and its next stage on the output. It then
* works at a feedback factor and load that the phases bench covers, and stays linear.
.subckt previous inp inn outp outn vcmi vcm charge close params: ci=0.5p shunt=0.5p cn=0.35p xprev=0
Bpa pa 0 v=v(vcm)+{xprev/2}
Bpb pb 0 v=v(vcm)-{xprev/2}
Cia ia oa {ci}
Cib ib ob {ci}
Csa ia vcmi {shunt}
Csb ib vcmi {shunt}
Cna oa vcmi {cn}
Cnb ob vcmi {cn}
S1a ia vcmi charge 0 swi
S1b ib vcmi charge 0 swi
S2a oa pa charge 0 swi
S2b ob pb charge 0 swi
S3a ia inn close 0 swi
S3b ib inp close 0 swi
S4a oa outp close 0 swi
S4b ob outn close 0 swi
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}

* CLOCKS
* A state's switch opens when its slot ends, 1 ns before the copy of the next state's previous
* slot closes, and that copy opens 2 ns before the next state's switch closes.
Vhold hold 0 pulse({vclk} 0 {tstart1-2n-tedge/2} {tedge} {tedge} 1 2)
Vpre1 pre1 0 pulse({vclk} 0 {tstart1-1n-tedge/2} {tedge} {tedge} 1 2)
Vphi1 phi1 0 pulse(0 {vclk} {tstart1-tedge/2} {tedge} {tedge} {3*tslot-tedge} 1)

Vcharge2 charge2 0 pulse({vclk} 0 {tstart1+3*tslot-tedge/2} {tedge} {tedge} 1 2)
Vclose2 close2 0 pulse(0 {vclk} {tstart1+3*tslot+1n-tedge/2} {tedge} {tedge} {tslot-2n-tedge} 1)
Vpre2 pre2 0 pulse({vclk} 0 {tstart2-1n-tedge/2} {tedge} {tedge} 1 2)
Vphi2 phi2 0 pulse(0 {vclk} {tstart2-tedge/2} {tedge} {tedge} {3*tslot-tedge} 1)

Vcharge3 charge3 0 pulse({vclk} 0 {tstart2+3*tslot-tedge/2} {tedge} {tedge} 1 2)
Vclose3 close3 0 pulse(0 {vclk} {tstart2+3*tslot+1n-tedge/2} {tedge} {tedge} {tslot-2n-tedge} 1)
Vpre3 pre3 0 pulse({vclk} 0 {tstart3-1n-tedge/2} {tedge} {tedge} 1 2)
Vphi3 phi3 0 pulse(0 {vclk} {tstart3-tedge/2} {tedge} {tedge} {3*tslot-tedge} 1)

* INTEGRATOR 2
* Its previous slot is integrator 4's, in the period before.
Iref2 vdd ibias2 {iref}
xamp2 inp2 inn2 outp2 outn2 vcm ibias2 vdd 0 opamp_shared
xhold2 inp2 inn2 outp2 outn2 vcmi hold hold target={xprev_i2_1}
xprevious2_2 inp2 inn2 outp2 outn2 vcmi vcm charge2 close2 previous ci={ci_i4} shunt={cs_i4+cdac_i4} cn={cnext_i4} xprev={xprev_i2_2}
xprevious2_3 inp2 inn2 outp2 outn2 vcmi vcm charge3 close3 previous ci={ci_i4} shunt={cs_i4+cdac_i4} cn={cnext_i4} xprev={xprev_i2_3}
xstate2_1 inp2 inn2 outp2 outn2 vcmi vcm pre1 phi1 integrate cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2} xheld={xheld_i2_1} xin={xin_i2_1} xdac={xdac_i2_1} xnext={xnext_i2_1} tstep={tstart1}
xstate2_2 inp2 inn2 outp2 outn2 vcmi vcm pre2 phi2 integrate cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2} xheld={xheld_i2_2} xin={xin_i2_2} xdac={xdac_i2_2} xnext={xnext_i2_2} tstep={tstart2}
xstate2_3 inp2 inn2 outp2 outn2 vcmi vcm pre3 phi3 integrate cs={cs_i2} cdac={cdac_i2} ci={ci_i2} cn={cnext_i2} xheld={xheld_i2_3} xin={xin_i2_3} xdac={xdac_i2_3} xnext={xnext_i2_3} tstep={tstart3}
.nodeset v(outp2)={nodeset_on*(vcm+xprev_i2_1/2)} v(outn2)={nodeset_on*(vcm-xprev_i2_1/2)}

* INTEGRATOR 3
Iref3 vdd ibias3 {iref}
xamp3 inp3 inn3 outp3 outn3 vcm ibias3 vdd 0 opamp_shared
xhold3 inp3 inn3 outp3 outn3 vcmi hold hold target={xprev_i3_1}
xprevious3_2 inp3 inn3 outp3 outn3 vcmi vcm charge2 close2 previous ci={ci_i2} shunt={cs_i2+cdac_i2} cn={cnext_i2} xprev={xprev_i3_2}
xprevious3_3 inp3 inn3 outp3 outn3 vcmi vcm charge3 close3 previous ci={ci_i2} shunt={cs_i2+cdac_i2} cn={cnext_i2} xprev={xprev_i3_3}
xstate3_1 inp3 inn3 outp3 outn3 vcmi vcm pre1 phi1 integrate cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3} xheld={xheld_i3_1} xin={xin_i3_1} xdac={xdac_i3_1} xnext={xnext_i3_1} tstep={tstart1}
xstate3_2 inp3 inn3 outp3 outn3 vcmi vcm pre2 phi2 integrate cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3} xheld={xheld_i3_2} xin={xin_i3_2} xdac={xdac_i3_2} xnext={xnext_i3_2} tstep={tstart2}
xstate3_3 inp3 inn3 outp3 outn3 vcmi vcm pre3 phi3 integrate cs={cs_i3} cdac={cdac_i3} ci={ci_i3} cn={cnext_i3} xheld={xheld_i3_3} xin={xin_i3_3} xdac={xdac_i3_3} xnext={xnext_i3_3} tstep={tstart3}
.nodeset v(outp3)={nodeset_on*(vcm+xprev_i3_1/2)} v(outn3)={nodeset_on*(vcm-xprev_i3_1/2)}

* INTEGRATOR 4
Iref4 vdd ibias4 {iref}
xamp4 inp4 inn4 outp4 outn4 vcm ibias4 vdd 0 opamp_shared
xhold4 inp4 inn4 outp4 outn4 vcmi hold hold target={xprev_i4_1}
xprevious4_2 inp4 inn4 outp4 outn4 vcmi vcm charge2 close2 previous ci={ci_i3} shunt={cs_i3+cdac_i3} cn={cnext_i3} xprev={xprev_i4_2}
xprevious4_3 inp4 inn4 outp4 outn4 vcmi vcm charge3 close3 previous ci={ci_i3} shunt={cs_i3+cdac_i3} cn={cnext_i3} xprev={xprev_i4_3}
xstate4_1 inp4 inn4 outp4 outn4 vcmi vcm pre1 phi1 integrate cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4} xheld={xheld_i4_1} xin={xin_i4_1} xdac={xdac_i4_1} xnext={xnext_i4_1} tstep={tstart1}
xstate4_2 inp4 inn4 outp4 outn4 vcmi vcm pre2 phi2 integrate cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4} xheld={xheld_i4_2} xin={xin_i4_2} xdac={xdac_i4_2} xnext={xnext_i4_2} tstep={tstart2}
xstate4_3 inp4 inn4 outp4 outn4 vcmi vcm pre3 phi3 integrate cs={cs_i4} cdac={cdac_i4} ci={ci_i4} cn={cnext_i4} xheld={xheld_i4_3} xin={xin_i4_3} xdac={xdac_i4_3} xnext={xnext_i4_3} tstep={tstart3}
.nodeset v(outp4)={nodeset_on*(vcm+xprev_i4_1/2)} v(outn4)={nodeset_on*(vcm-xprev_i4_1/2)}

.control
foreach nodeset 1 0
  alterparam nodeset_on=$nodeset
  reset
  * tight enough for a 73 uV band on a 1 V move, and gear because the trapezoidal rule can stall
  * on a time step too small at an ideal switch's edge. The band crossing is interpolated
  * between time points, and a 100 ps limit keeps it within 0.05 ns of a 25 ps one.
  * pivtol keeps the solver off a pivot as small as an open switch's 1e-11 S. With such pivots
  * the operating point failed Newton on macro-model op-amps, and ngspice's transient fallback
  * then left the servo's 1 F capacitor short of its target.
  option reltol=1e-6 method=gear pivtol=1e-10
  tran 10p $&tstop 0 100p

  * A name built from $k and $j is substituted in let, meas and print, but not in an if
  * condition, where it reads as a missing vector and the test quietly fails. Each value is
  * copied to a plain name first.
  let off = 0
  foreach k 2 3 4
    let xprev = xprev_i{$k}_1
    if abs(v(outp$k)[0]-v(outn$k)[0]-xprev) > 10m or abs((v(outp$k)[0]+v(outn$k)[0])/2-v(vcm)[0]) > 0.1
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
  * SETTLING TIMES
  foreach k 2 3 4
    let vod = v(outp$k)-v(outn$k)
    let band = band_i$k
    let worst = 0
    let missing = 0
    foreach j 1 2 3
      let tclose = tstart$j
      let tbefore = tclose-tedge
      let tfinal = tclose+3*tslot-0.2n
      let xprev = xprev_i{$k}_{$j}
      meas tran vod_start_i{$k}_{$j} find vod at=$&tbefore
      meas tran vod_final_i{$k}_{$j} find vod at=$&tfinal
      let vstart = vod_start_i{$k}_{$j}
      let vfinal = vod_final_i{$k}_{$j}
      if abs(vstart-xprev) > 10m
        echo "error: integrator $k state $j does not start from the previous slot's output"
        let missing = 1
      else
        let error = abs(vod-vfinal)/band
        meas tran tcross_i{$k}_{$j} when error=1 cross=last from=$&tclose to=$&tfinal
        let settle = (tcross_i{$k}_{$j}-tclose)*1e9
        let t_settle_ns_i{$k}_{$j} = settle
        print t_settle_ns_i{$k}_{$j}
        if settle > worst
          let worst = settle
        end
      end
    end
    if missing = 0
      let t_settle_ns_i$k = worst
      print t_settle_ns_i$k
    end
  end
end
.endc
.end

opamp_shared startup: outputs and supply current after a supply ramp from zero
.include ../../cells/opamp_shared.spice
.include capsets.inc
.include bias.inc

* TIMING AND BANDS
* The supply current must come within 1 % of its reference, less than the smallest branch from
* vdd (about 5 uA of 320 uA), so a bias branch left off fails. The run goes on long after the
* ramp so that a state that drifts away after settling is seen.
.param tramp=1u tstop=20u vout_band=10m idd_tol=0.01
.csparam tstop={tstop}
.csparam vcm_final={vcm}
.csparam vout_band={vout_band}
.csparam idd_tol={idd_tol}

* SUPPLIES
* vcm and vcmi ramp with vdd because on the chip they are derived from the same supply, so
* they cannot stand at their full values while vdd is still low. The DC values serve the
* reference operating point, and the ramps serve the start-up run.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vcm vcm 0 dc {vcm} pwl(0 0 {tramp} {vcm})
Vcmi vcmi 0 dc {vcmi} pwl(0 0 {tramp} {vcmi})
Iref vdd ibias dc {iref} pwl(0 0 {tramp} {iref})

* DEVICE UNDER TEST
xamp inp inn outp outn vcm ibias vdd 0 opamp_shared

* FEEDBACK AND LOAD
* Ideal sources close integrator 2's feedback factor around vcmi in place of its switched
* capacitors, whose reset holds the summing nodes at vcmi, so the input common mode stays at
* vcmi whatever the outputs do and only the CMFB sets the output common mode. Each output
* carries the slot's load, the next stage's Cs plus Ci in series with Cs and Cdac.
.param beta_i2={ci_i2/(ci_i2+cs_i2+cdac_i2)}
.param cload_i2={cnext_i2+ci_i2*(cs_i2+cdac_i2)/(ci_i2+cs_i2+cdac_i2)}
Efp inp vcmi outn outp {beta_i2/2}
Efn inn vcmi outp outn {beta_i2/2}
Clp outp vcmi {cload_i2}
Cln outn vcmi {cload_i2}
.nodeset v(outp)={nodeset_on*vcm} v(outn)={nodeset_on*vcm}

.control
* REFERENCE OPERATING POINT
* The settled current is judged against this operating point, solved at full supply from the
* intended outputs, because the run's own end value would accept a second stable state.
foreach nodeset 0 1
  alterparam nodeset_on=$nodeset
  reset
  op
  let vod_op = v(outp)-v(outn)
  let vocm_op = (v(outp)+v(outn))/2-v(vcm)
  if abs(vod_op) < 0.05 and abs(vocm_op) < 0.1
    break
  end
end
print vod_op vocm_op
if abs(vod_op) > 0.05 or abs(vocm_op) > 0.1
  echo "error: no DC solution at the common-mode point"
else
  let idd_op_ua = -i(vdd)*1e6
  print idd_op_ua
  set opplot = $curplot

  * START-UP RUN
  * The nodeset goes back to zero, where it matches the uic start, because ngspice also loads
  * nodesets as the initial solution of a uic run.
  alterparam nodeset_on=0
  reset
  * gear, because the trapezoidal rule can leave the supply current ringing by a few uA from
  * one step to the next once the nodes have settled
  option method=gear
  tran 5n $&tstop 0 20n uic
  let last = length(time)-1

  * OUTPUTS
  * Both outputs are judged against the final vcm, so that the error is large at the start and
  * the last exit from the band is the settling time.
  let err_p = abs(v(outp)-vcm_final)
  let err_n = abs(v(outn)-vcm_final)
  let err_out = (err_p+err_n+abs(err_p-err_n))/2
  let vout_err_mv = 1000*err_out[last]
  print vout_err_mv
  if err_out[last] >= vout_band
    echo "error: the outputs end outside the band around vcm"
  else
    meas tran t_out when err_out=$&vout_band cross=last
    let t_out_us = t_out*1e6
    print t_out_us
  end

  * SUPPLY CURRENT
  let idd_ref = {$opplot}.idd_op_ua*1e-6
  let err_idd = abs(-i(vdd)-idd_ref)/idd_ref
  let idd_err_pct = 100*err_idd[last]
  print idd_err_pct
  if err_idd[last] >= idd_tol
    echo "error: the supply current ends away from the reference operating point"
  else
    meas tran t_idd when err_idd=$&idd_tol cross=last
    let t_idd_us = t_idd*1e6
    print t_idd_us
  end
end
.endc
.end

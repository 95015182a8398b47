opamp_shared swing: differential output swing at 6 dB loss of incremental gain
.include ../../cells/opamp_shared.spice
.include bias.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Iref vdd ibias {iref}

* DEVICE UNDER TEST
xamp inp inn outp outn vcm ibias vdd 0 opamp_shared

* OUTPUT SERVO
* Unity feedback from a slowly ramped target drives the differential output across its range
* with the inputs centred on vcmi, so an offset only shifts the input difference. The soft
* limit keeps the input difference within 0.1 V once the output clips. The ramp runs in a
* transient because DC sweeps of the cell in hsa mode often fall back to gmin stepping and land
* on another solution.
.param tramp=1m
.csparam tramp={tramp}
Vtarget target 0 pwl(0 0 {tramp} 1.1 {3*tramp} -1.1 {4*tramp} 0)
Bsp inp 0 v=v(vcmi)+0.5*(v(target)-v(outp,outn))/sqrt(1+(10*(v(target)-v(outp,outn)))^2)
Bsn inn 0 v=v(vcmi)-0.5*(v(target)-v(outp,outn))/sqrt(1+(10*(v(target)-v(outp,outn)))^2)
.nodeset v(outp)={nodeset_on*vcm} v(outn)={nodeset_on*vcm}

.control
* Against 1000 points a ramp, 500 move vpp_diff by less than 2 mV and halve the run time.
let tstep = tramp/500
let tstop = 4*tramp
foreach nodeset 1 0
  alterparam nodeset_on=$nodeset
  reset
  option reltol=1e-5
  tran $&tstep $&tstop 0 $&tstep
  let vod = v(outp)-v(outn)
  let vocm = (v(outp)+v(outn))/2-v(vcm)
  if abs(vod[0]) < 0.05 and abs(vocm[0]) < 0.1
    break
  end
end
let gain = deriv(vod)/deriv(v(inp)-v(inn))
if abs(vod[0]) > 0.05 or abs(vocm[0]) > 0.1
  echo "error: no DC solution at the common-mode point"
else
  * RAMP DATA
  * The post step walks these vectors (benches/opamp_shared/swing_edges.py). They are written
  * with 18 digits, so it reads back exactly the numbers that ngspice holds, and ramp carries
  * tramp on every row, from which it places its marks and checks that the file is whole.
  let ramp = tramp+0*time
  set wr_singlescale
  set wr_vecnames
  set numdgt=17
  wrdata swing_ramp.txt vod gain ramp
end
.endc
.end

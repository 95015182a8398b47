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
let tstep = tramp/1000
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
  * WALKS
  * Each edge is read twice, once while the output moves out and once while it comes back, and
  * the two are averaged because the lag behind the dominant pole shifts them in opposite
  * directions. Every walk starts near vod = 0, steps outward and ends 1 % of a ramp short of a
  * turn, where the ratio of slopes means nothing.
  let start = vector(4)
  let stop = vector(4)
  let marks = vector(7)
  let marks[0] = 0.01*tramp
  let marks[1] = 0.99*tramp
  let marks[2] = 1.01*tramp
  let marks[3] = 2*tramp
  let marks[4] = 2.99*tramp
  let marks[5] = 3.01*tramp
  let marks[6] = 3.99*tramp
  let at = vector(7)
  let k = 0
  foreach mark 0 1 2 3 4 5 6
    while time[k] < marks[$mark]
      let k = k+1
    end
    let at[$mark] = k
  end
  let start[0] = at[0]
  let stop[0] = at[1]
  let start[1] = at[3]
  let stop[1] = at[2]
  let start[2] = at[3]
  let stop[2] = at[4]
  let start[3] = at[6]
  let stop[3] = at[5]

  * PEAK GAIN
  * A walk stops at the first point below half of the largest gain that it has met.
  let top = gain[start[0]]
  foreach walk 0 1 2 3
    let dir = 1-2*($walk % 2)
    let k = start[$walk]
    while (stop[$walk]-k)*dir > 0 and gain[k] >= top/2
      if gain[k] > top
        let top = gain[k]
      end
      let k = k+dir
    end
  end
  let gain_peak_db = 20*log10(top)
  print gain_peak_db

  * EDGES
  let half = top/2
  let edge = vector(4)
  let found = 0
  foreach walk 0 1 2 3
    let dir = 1-2*($walk % 2)
    let k = start[$walk]
    while (stop[$walk]-k)*dir > 0 and gain[k] >= half
      let k = k+dir
    end
    if gain[k] < half
      let prev = k-dir
      let edge[$walk] = vod[prev]+(vod[k]-vod[prev])*(half-gain[prev])/(gain[k]-gain[prev])
      let found = found+1
    end
  end
  if found = 4
    let vod_high = (edge[0]+edge[1])/2
    let vod_low = (edge[2]+edge[3])/2
    let vpp_diff = vod_high-vod_low
    let ramp_split_mv = 1000*(abs(edge[0]-edge[1])+abs(edge[2]-edge[3]))/2
    print vod_high vod_low vpp_diff ramp_split_mv
  else
    echo "error: the gain stays above half of its peak to an end of the ramp"
  end
end
.endc
.end

opamp_shared dcgain: open-loop differential gain at low frequency
.include ../../cells/opamp_shared.spice
.include bias.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Iref vdd ibias {iref}

* DEVICE UNDER TEST
xamp inp inn outp outn vcm ibias vdd 0 opamp_shared

* DC SERVO
* Unity feedback through a low-pass far below 1 Hz holds the outputs near the common mode
* whatever the offset, and leaves the loop open at the test frequency.
Esp sp vcmi outn outp 0.5
Esn sn vcmi outp outn 0.5
Rlp lp sp 1g
Rln ln sn 1g
Clp lp vcmi 1
Cln ln vcmi 1
Vip inp lp dc 0 ac 0.5
Vin inn ln dc 0 ac -0.5
.nodeset v(outp)={nodeset_on*vcm} v(outn)={nodeset_on*vcm}

.control
* OPERATING POINT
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
  ac lin 1 1 1
  let gain = mag(v(outp,outn)/v(inp,inn))
  let gain_db = 20*log10(gain)
  print gain_db
end
.endc
.end

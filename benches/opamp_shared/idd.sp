opamp_shared idd: supply current at the operating point, reference branch included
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
Esp inp vcmi outn outp 0.5
Esn inn vcmi outp outn 0.5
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
  let idd_ua = -i(vdd)*1e6
  print idd_ua
end
.endc
.end

* iref: reference pin fed from a PMOS mirror at the corner's supply
.include ip/rsb_top.sp

Vdd vdd 0 {vdd}
Vep emfp 0 0.75
Rsp emfp inp 50
Rsn 0 inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p

* 1:1 pmos mirror
Iref mdiode 0 50u
XMD mdiode mdiode vdd vdd sg13_lv_pmos w=160u l=8u ng=10
XMO mout mdiode vdd vdd sg13_lv_pmos w=160u l=8u ng=10
Vmeas mout iref 0

* static pins through 1 kohm
Rpen vdd en 1k
Rpg0 vdd g0 1k
Rpg1 vdd g1 1k
* rail 1 idle behind its own source, sel low
Vi1 emfp1 0 0.55
Ri1p emfp1 inp1 50
Ri1n 0 inn1 50
Rsel sel 0 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
op
let vcm = (v(outp)+v(outn))/2
let idel = i(vmeas)*1e6
let vpin = v(iref)
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
if abs(idel-50) > 10
  echo "ERROR: operating point: $&idel uA into the pin"
  quit 1
end
if v(xdut.vbt) > v(vdd) - 0.02
  echo "ERROR: operating point: vbt at the supply"
  quit 1
end
echo "iref_ua = $&idel"
echo "viref_v = $&vpin"
echo "vocm_v = $&vcm"
.endc
.end

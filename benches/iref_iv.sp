* iref_iv: voltage of the iref pin against the current fed into it (rowsensebuffer)
.include ip/rsb_top.sp

Vdd vdd 0 {vdd}
Vep emfp 0 0.75
Rsp emfp inp 50
Rsn 0 inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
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
set wr_singlescale
set wr_vecnames
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
let top = v(vdd)
echo "vdd = $&top" > iref_iv_params.txt
echo "iref = 50e-6" >> iref_iv_params.txt
dc iref 30u 70u 0.5u
let vpin = v(iref)
let vocm = (v(outp)+v(outn))/2
wrdata iref_iv.txt vpin vocm
.endc
.end

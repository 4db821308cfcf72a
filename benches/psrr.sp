* psrr: supply rejection, code 3, inputs idle, one mismatch sample a run (rowsensebuffer)
.include ip/rsb_top.sp
.param acs=1 acp=0 acn=0

Vdd vdd 0 dc {vdd} ac {acs}
Vep emfp 0 dc 0.75 ac {acp}
Ven emfn 0 dc 0 ac {acn}
Rsp emfp inp 50
Rsn emfn inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
Ven1 pen 0 {vdd}
Rpen pen en 1k
Rpg0 pen g0 1k
Rpg1 pen g1 1k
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

* 1 V on the supply, then the balanced EMF for the gain
ac dec 10 1meg 100meg
let sdm = v(outp,outn)
let scm = (v(outp)+v(outn))/2
set supplot = $curplot
alterparam acs=0
alterparam acp=0.5
alterparam acn=-0.5
reset
ac dec 10 1meg 100meg
let adm = v(outp,outn)
let sdm = {$supplot}.sdm
let scm = {$supplot}.scm
wrdata psrr.txt sdm scm adm
.endc
.end

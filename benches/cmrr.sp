* cmrr: common-mode rejection at 10 MHz and output offset, code 3
.include ip/rsb_top.sp
.param rail=0
.param acp=0.5 acn=-0.5

Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac {acp*(1-rail)}
Ven emfn 0 dc 0 ac {acn*(1-rail)}
Rsp emfp inp 50
Rsn emfn inn 50
* rail 1 at its own levels
Vrp1 emfp1 0 dc 0.55 ac {acp*rail}
Vrn1 emfn1 0 dc 0 ac {acn*rail}
Rsp1 emfp1 inp1 50
Rsn1 emfn1 inn1 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* static pins, code 3
Ven1 pen 0 {vdd}
Rpen pen en 1k
Rpg0 pen g0 1k
Rpg1 pen g1 1k
* rail select
Vsel psel 0 {rail*vdd}
Rpsel psel sel 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
set wr_singlescale
set wr_vecnames

* operating point and offset
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
let offset = v(outp) - v(outn)
echo "vocm_v = $&vcm"
echo "offset_v = $&offset" > cmrr_params.txt

* differential drive
ac dec 10 1meg 100meg
let adm = v(outp,outn)
set dmplot = $curplot

* both lines from one EMF
alterparam acp=1
alterparam acn=1
reset
ac dec 10 1meg 100meg
let acm = v(outp,outn)
let adm = {$dmplot}.adm
wrdata cmrr.txt adm acm
.endc
.end

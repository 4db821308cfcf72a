* xtalk: the unselected rail's differential EMF at the output, code 3
.include ip/rsb_top.sp
.param rail=0

* supply and load
Vdd vdd 0 {vdd}
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u

* rail 0 quiet and rail 1 driven while rail 0 is selected, then the other way round
Vep emfp 0 dc 0.75 ac {0.5*rail}
Ven emfn 0 dc 0 ac {0.5*rail} 180
Rsp emfp inp 50
Rsn emfn inn 50
Vrp1 emfp1 0 dc 0.55 ac {0.5*(1-rail)}
Vrn1 emfn1 0 dc 0 ac {0.5*(1-rail)} 180
Rsp1 emfp1 inp1 50
Rsn1 emfn1 inn1 50

* static pins, code 3
Ven1 pen 0 {vdd}
Rpen pen en 1k
Rpg0 pen g0 1k
Rpg1 pen g1 1k
Vsel psel 0 {rail*vdd}
Rpsel psel sel 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
* rail 0 selected, rail 1 driven
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
ac dec 10 10meg 100meg
let xdb = db(v(outp)-v(outn))
meas ac xtalk_10mhz_r0_db find xdb at=10meg
meas ac xtalk_100mhz_r0_db find xdb at=100meg
set w10 = $&xtalk_10mhz_r0_db
set w100 = $&xtalk_100mhz_r0_db

* rail 1 selected, rail 0 driven
alterparam rail=1
reset
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
ac dec 10 10meg 100meg
let xdb = db(v(outp)-v(outn))
meas ac xtalk_10mhz_r1_db find xdb at=10meg
meas ac xtalk_100mhz_r1_db find xdb at=100meg

* worse of the two
if xtalk_10mhz_r1_db > $w10
  set w10 = $&xtalk_10mhz_r1_db
end
if xtalk_100mhz_r1_db > $w100
  set w100 = $&xtalk_100mhz_r1_db
end
echo "xtalk_10mhz_db = $w10"
echo "xtalk_100mhz_db = $w100"
.endc
.end

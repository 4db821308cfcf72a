* ac: gain per code, code-3 bandwidth and high-pass corner
.include ip/rsb_top.sp
.param rail=0
.param code=3 c0={code-2*floor(code/2)} c1={floor(code/2)}

* supply, source and load
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac {0.5*(1-rail)}
Ven emfn 0 dc 0 ac {0.5*(1-rail)} 180
Rsp emfp inp 50
Rsn emfn inn 50
* rail 1 at its own levels
Vrp1 emfp1 0 dc 0.55 ac {0.5*rail}
Vrn1 emfn1 0 dc 0 ac {0.5*rail} 180
Rsp1 emfp1 inp1 50
Rsn1 emfn1 inn1 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* static pins through 1 kohm
Ven1 pen 0 {vdd}
Vg01 pg0 0 {c0*vdd}
Vg11 pg1 0 {c1*vdd}
Rpen pen en 1k
Rpg0 pg0 g0 1k
Rpg1 pg1 g1 1k
* rail select
Vsel psel 0 {rail*vdd}
Rpsel psel sel 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3
  alterparam code=$c
  reset
  op
  * replica loop's operating point
  let vcm = (v(outp)+v(outn))/2
  if abs(vcm-0.3) > 0.1
    echo "ERROR: operating point at code $c: output common mode $&vcm V"
    quit 1
  end
  if v(xdut.vbt) > v(vdd) - 0.02
    echo "ERROR: operating point at code $c: vbt at the supply"
    quit 1
  end

  ac dec 40 10k 10g
  wrdata ac_c{$c}.txt v(outp,outn)
end
.endc
.end

* lind: gain peaking with 10 nH at each input, codes 0 to 3
.include ip/rsb_top.sp
.param code=3 c0={code-2*floor(code/2)} c1={floor(code/2)}

* supply, source and load
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac 0.5
Ven emfn 0 dc 0 ac -0.5
Rsp emfp lp1 50
Rsn emfn ln1 50
* bond wire, Q of 20
Rqp lp1 lp2 3.14
Rqn ln1 ln2 3.14
Lp lp2 inp 10n
Ln ln2 inn 10n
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
* rail 1 idle behind its own source, sel low
Vi1 emfp1 0 0.55
Ri1p emfp1 inp1 50
Ri1n 0 inn1 50
Rsel sel 0 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3
  alterparam code=$c
  reset
  op
  let vcm = (v(outp)+v(outn))/2
  if abs(vcm-0.3) > 0.1
    echo "ERROR: operating point at code $c: output common mode $&vcm V"
    quit 1
  end

  ac dec 50 1meg 20g
  wrdata lind_c{$c}.txt v(outp,outn)
end
.endc
.end

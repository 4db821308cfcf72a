* noise: input-referred differential noise at 10 MHz, code 3
* the deck keeps the default solver, since KLU breaks .noise
.include ip/rsb_top.sp

* floating EMF, noiseless source
Vdd vdd 0 {vdd}
Vemf emfp emfn dc 0 ac 1
Rdp emfp dcp 1g noisy=0
Rdn emfn 0 1g noisy=0
Vdcp dcp 0 0.75
Rsp emfp inp 50 noisy=0
Rsn emfn inn 50 noisy=0
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* static pins through 1 kohm
Ven1 pen 0 {vdd}
Rpen pen en 1k
Rpg0 pen g0 1k
Rpg1 pen g1 1k
* rail 1 idle behind its own source, sel low
Vi1 emfp1 0 0.55
Ri1p emfp1 inp1 50 noisy=0
Ri1n 0 inn1 50 noisy=0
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
noise v(outp,outn) vemf dec 20 1meg 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end

* seg_pole: pole of each gain-code switch with its segment's gate, code 3
.include ip/rsb_top.sp

* source and load as ac
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac 0.5
Ven emfn 0 dc 0 ac -0.5
Rsp emfp inp 50
Rsn emfn inn 50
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
Ri1p emfp1 inp1 50
Ri1n 0 inn1 50
Rsel sel 0 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
op
ac dec 50 10meg 100g

* bus to segment gate
let t2 = db(v(xdut.xcore.sa2)/v(xdut.gba))
let t1 = db(v(xdut.xcore.sa1)/v(xdut.gba))
meas ac f2 when t2=-3 fall=1
meas ac f1 when t1=-3 fall=1

* Ron times the gate load
let tau2 = 1e12/(2*pi*f2)
let tau1 = 1e12/(2*pi*f1)
echo "seg2_tau_ps = $&tau2"
echo "seg1_tau_ps = $&tau1"
.endc
.end

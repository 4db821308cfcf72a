* disabled: the buffer with en low at every corner, outputs, supply current, output and input impedance (rowsensebuffer)
.include ip/rsb_top.sp
.param cl=1p iout=0 iin=0

* supply ramps in 1 us with en held low; code 3
Vdd vdd 0 pwl(0 0 1u {vdd})
Vep emfp 0 dc 0.75 ac {iin}
Rsp emfp inp 50
Rsn 0 inn 50
Cl1 outp 0 {cl}
Cl2 outn 0 {cl}
Iout 0 outp dc 0 ac {iout}
Iref vdd iref 50u
Ven1 pen 0 0
Rpen pen en 1k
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
echo "t0 = 19e-6" > disabled_params.txt
echo "t1 = 20e-6" >> disabled_params.txt
echo "iref = 50e-6" >> disabled_params.txt
tran 1n 20u 0 10n
let idd = -i(vdd)
wrdata disabled.txt idd v(outp) v(outn) v(xdut.gta) v(xdut.gtb) v(xdut.vbt)

* operating point for the small-signal runs; rsb.post compares it with the transient's end
destroy all
op
echo "op_outp = $&v(outp)" >> disabled_params.txt
echo "op_outn = $&v(outn)" >> disabled_params.txt

* output impedance without the load, 1 A into outp
alterparam cl=1e-18
alterparam iout=1
reset
ac dec 10 1k 100meg
let zout = v(outp)
wrdata disabled_zout.txt zout

* input impedance at inp behind its 50 ohm
alterparam cl=1p
alterparam iout=0
alterparam iin=1
reset
ac dec 10 1k 100meg
let zin = v(inp)/(v(emfp)-v(inp))*50
wrdata disabled_zin.txt zin
.endc
.end

* railsw: settling after a change of rail with both rails live, code 3
.include ip/rsb_top.sp
.param ttog=2.125u ref=0

* supply and load
Vdd vdd 0 {vdd}
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u

* rail 0 at 2 MHz, rail 1 at 3 MHz, each about 0.4 Vppd at the output
* ttog is a peak of rail 0's tone
Vep emfp 0 dc 0.75 sin(0.75 52.5m 2meg)
Ven emfn 0 dc 0 sin(0 -52.5m 2meg)
Rsp emfp inp 50
Rsn emfn inn 50
Vrp1 emfp1 0 dc 0.55 sin(0.55 52.5m 3meg)
Vrn1 emfn1 0 dc 0 sin(0 -52.5m 3meg)
Rsp1 emfp1 inp1 50
Rsn1 emfn1 inn1 50

* static pins, code 3
* sel rises at ttog through a 1 ns edge, or sits high throughout in the reference run (ref=1)
Ven1 pen 0 {vdd}
Rpen pen en 1k
Rpg0 pen g0 1k
Rpg1 pen g1 1k
Vsel psel 0 pwl(0 {ref*vdd} {ttog} {ref*vdd} {ttog+1n} {vdd})
Rpsel psel sel 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
echo "t_toggle = 2.125e-6" > railsw_params.txt

* rail changed at ttog
tran 0.5n 3.625u 0 1n
wrdata railsw_toggle.txt v(outp,outn)

* rail 1 selected throughout
destroy all
alterparam ref=1
reset
tran 0.5n 3.625u 0 1n
wrdata railsw_ref.txt v(outp,outn)
.endc
.end

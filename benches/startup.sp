* startup: start-up of the replica loop and the output common mode, code 3
.include ip/rsb_top.sp
.param mode=1

* the ramp starts at 10 ns, because with uic the first stored point is after t = 0
Vdd vdd 0 pwl(0 {vdd*(mode-1)} 10n {vdd*(mode-1)} 1.01u {vdd})
Vep emfp 0 0.75
Rsp emfp inp 50
Rsn 0 inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* en follows the supply in mode 1 and rises at 2 us in mode 2
Ven1 pen 0 pwl(0 0 10n 0 1.01u {vdd*(2-mode)} 2u {vdd*(2-mode)} 2.001u {vdd})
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
echo "t_ramp = 10e-9" > startup_params.txt
echo "t_en = 2e-6" >> startup_params.txt

* supply ramp
tran 1n 30u 0 5n uic
let vocm = (v(outp)+v(outn))/2
wrdata startup_ramp.txt vocm

* enable edge
destroy all
alterparam mode=2
reset
tran 1n 30u 0 5n
let vocm = (v(outp)+v(outn))/2
wrdata startup_en.txt vocm
.endc
.end

* power: supply power, enabled and disabled, code 3
* the 50 uA reference flows from vdd and is part of the power
.include ip/rsb_top.sp
.param enlev=1

* supply ramp, source and load
Vdd vdd 0 pwl(0 0 1u {vdd})
Vep emfp 0 0.75
Rsp emfp inp 50
Rsn 0 inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* en follows the supply
Ven1 pen 0 pwl(0 0 1u {vdd*enlev})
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
echo "t0 = 19e-6" > power_params.txt
echo "t1 = 20e-6" >> power_params.txt
echo "iref = 50e-6" >> power_params.txt

* enabled run
tran 1n 20u 0 10n
let idd = -i(vdd)
let p = v(vdd)*idd
wrdata power.txt p idd

* disabled run
destroy all
alterparam enlev=0
reset
tran 1n 20u 0 10n
let idd = -i(vdd)
let p = v(vdd)*idd
wrdata power_pd.txt p idd
.endc
.end

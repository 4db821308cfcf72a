* thd_hf: distortion at f0 into cl, code 3, balanced and single-line drive
.include ip/rsb_top.sp
.param ap=0.05 an=-0.05 f0=100meg cl=1p

* source and load as ac
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac 0.5 sin(0.75 {ap} {f0})
Ven emfn 0 dc 0 ac -0.5 sin(0 {an} {f0})
Rsp emfp inp 50
Rsn emfn inn 50
Cl1 outp 0 {cl}
Cl2 outn 0 {cl}
Iref vdd iref 50u
* the tone's frequency as a node voltage, for the control block
Vf0 nf0 0 {f0}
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
set wr_singlescale
set wr_vecnames
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
let f0v = v(nf0)
set f0s = $&f0v
ac lin 1 $&f0v $&f0v
let a10 = abs(v(outp) - v(outn))
* EMF for 0.4 Vppd out
let epk = 0.2/a10
let half = epk/2
let mhalf = -epk/2
set epkv = $&epk
set halfv = $&half
set mhalfv = $&mhalf
echo "f0 = $f0s" > thd_params.txt
echo "t_start = 1.1e-6" >> thd_params.txt
echo "emf_pk = $&epk" >> thd_params.txt

* balanced drive
alterparam ap=$halfv
alterparam an=$mhalfv
reset
tran 0.02n 1.5u 0 0.02n
wrdata thd.txt v(outp,outn)

* single-line drive
destroy all
alterparam ap=$epkv
alterparam an=0
reset
tran 0.02n 1.5u 0 0.02n
wrdata thd_se.txt v(outp,outn)
.endc
.end

* thd_se: distortion at 10 MHz, code 3, the whole EMF on inp
.include ip/rsb_top.sp
.param ap=0.05 an=-0.05 phase=0

* source and load as ac
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac 0.5 sin(0.75 {ap} 10meg 0 0 {phase})
Ven emfn 0 dc 0 ac -0.5 sin(0 {an} 10meg 0 0 {phase})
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
set wr_singlescale
set wr_vecnames
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end

* EMF for 0.4 Vppd out
ac lin 1 10meg 10meg
let a10 = abs(v(outp) - v(outn))
let epk = 0.2/a10
* the tone starts early by the top path's lead, so the coupling networks start in steady state
let lead = 180/pi*ph(v(xdut.gta)/v(inp))
let start = -lead
set startv = $&start
alterparam phase=$startv
let half = epk/2
let mhalf = -epk/2
set epkv = $&epk
set halfv = $&half
set mhalfv = $&mhalf
echo "f0 = 1e7" > thd_params.txt
echo "t_start = 3e-7" >> thd_params.txt
echo "lead_deg = $&lead" >> thd_params.txt
echo "emf_pk = $&epk" >> thd_params.txt

* single-line drive
alterparam ap=$epkv
alterparam an=0
reset
tran 1.5n 1.3u 0 1.5n
wrdata thd_se.txt v(outp,outn)
.endc
.end

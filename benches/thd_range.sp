* thd_range: distortion at 10 MHz, code 3, at a set differential output amplitude vppd, single-line (drive=1) or balanced (drive=0) (rowsensebuffer)
.include ip/rsb_top.sp
.param vppd=0.4 drive=1 ap=0.05 an=-0.05 phase=0

* source as thd_se; vppd and drive reach the control block through two dummy sources
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac 0.5 sin(0.75 {ap} 10meg 0 0 {phase})
Ven emfn 0 dc 0 ac -0.5 sin(0 {an} 10meg 0 0 {phase})
Rsp emfp inp 50
Rsn emfn inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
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
Vamp amp 0 {vppd}
Vdrive mode 0 {drive}
Ramp amp 0 1meg
Rdrive mode 0 1meg

.control
set wr_singlescale
set wr_vecnames
op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
set opkv = $&v(amp)
set singlev = $&v(mode)

* EMF peak for the asked output peak, from the 10 MHz gain
ac lin 1 10meg 10meg
let a10 = abs(v(outp) - v(outn))
let epk = $opkv/2/a10
let lead = 180/pi*ph(v(xdut.gta)/v(inp))
let start = -lead
set startv = $&start
alterparam phase=$startv
if $singlev > 0.5
  let pos = epk
  let neg = 0
else
  let pos = epk/2
  let neg = -epk/2
end
set posv = $&pos
set negv = $&neg
echo "f0 = 1e7" > thd_range_params.txt
echo "t_start = 3e-7" >> thd_range_params.txt
echo "emf_pk = $&epk" >> thd_range_params.txt
echo "vppd_asked = $opkv" >> thd_range_params.txt

alterparam ap=$posv
alterparam an=$negv
reset
tran 1.5n 1.3u 0 1.5n
wrdata thd_range.txt v(outp,outn)
.endc
.end

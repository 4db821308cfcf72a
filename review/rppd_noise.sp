* rppd_noise: thermal noise of the top paths' Rb in .noise against 4kTR
Iin 0 a dc 0 ac 1
XR a 0 0 rppd w=0.5u l=295u
.control
* resistance from the AC run
ac lin 1 10meg 10meg
let r = abs(v(a))

* noise density
noise v(a) iin lin 1 10meg 10meg
setplot noise1
let en = onoise_spectrum

* 4kTR at tt, 27 C
let tk = 300.15
let e4 = sqrt(4*1.380649e-23*tk*ac1.r)
let rk = ac1.r/1000
let enn = en*1e9
let e4n = e4*1e9
let ratio = en/e4
echo "r_kohm = $&rk"
echo "en_nv = $&enn"
echo "en_4ktr_nv = $&e4n"
echo "ratio = $&ratio"
.endc
.end

* thd: distortion at 10 MHz, code 3, single-line and balanced drive
.include thd_se.sp

* runs after the single-line control block of thd_se.sp and reuses its EMF
.control
* balanced drive
destroy all
alterparam ap=$halfv
alterparam an=$mhalfv
reset
tran 1.5n 1.3u 0 1.5n
wrdata thd.txt v(outp,outn)
.endc
.end

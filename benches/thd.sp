* thd: distortion at 10 MHz, 0.4 V peak-to-peak differential output, code 3, single-line and balanced drive (rowsensebuffer)
.include thd_se.sp

.control
* balanced drive, half the EMF on each line
destroy all
alterparam ap=$halfv
alterparam an=$mhalfv
reset
tran 1.5n 1.3u 0 1.5n
wrdata thd.txt v(outp,outn)
.endc
.end

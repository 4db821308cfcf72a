* main: power-up, enable and the four gain codes with a 10 MHz tone
.include ip/rsb_top.sp

* supply ramp, source and load
Vdd vdd 0 pwl(0 0 1u {vdd})
Vep emfp 0 dc 0.75 sin(0.75 25m 10meg)
Ven emfn 0 dc 0 sin(0 -25m 10meg)
Rsp emfp inp 50
Rsn emfn inn 50
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* enable and code sequence
Ven1 pen 0 pwl(0 0 2u 0 2.001u {vdd})
Vg01 pg0 0 pwl(0 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
Vg11 pg1 0 pwl(0 0 14u 0 14.001u {vdd})
Rpen pen en 1k
Rpg0 pg0 g0 1k
Rpg1 pg1 g1 1k
* rail 1 idle behind its own source, sel low
Vi1 emfp1 0 0.55
Ri1p emfp1 inp1 50
Ri1n 0 inn1 50
Rsel sel 0 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top

.control
set wr_singlescale
set wr_vecnames

* fit window of each code
echo "f0 = 1e7" > main_params.txt
echo "t0_c0 = 11e-6" >> main_params.txt
echo "t1_c0 = 12e-6" >> main_params.txt
echo "t0_c1 = 13e-6" >> main_params.txt
echo "t1_c1 = 14e-6" >> main_params.txt
echo "t0_c2 = 15e-6" >> main_params.txt
echo "t1_c2 = 16e-6" >> main_params.txt
echo "t0_c3 = 17e-6" >> main_params.txt
echo "t1_c3 = 18e-6" >> main_params.txt

tran 0.5n 18u 0 0.5n uic
wrdata main.txt v(outp,outn) v(emfp,emfn)
.endc
.end

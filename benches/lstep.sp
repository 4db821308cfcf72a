* lstep: settling of a 20 mV differential step with 10 nH at each input, codes 0 to 3
.include ip/rsb_top.sp
.param code=3 c0={code-2*floor(code/2)} c1={floor(code/2)}
.param tstep=30n

* source and load as lind
Vdd vdd 0 {vdd}
Vep emfp 0 dc 0.75 ac 0.5 pwl(0 0.75 {tstep} 0.75 {tstep+100p} 0.76)
Ven emfn 0 dc 0 ac -0.5 pwl(0 0 {tstep} 0 {tstep+100p} -0.01)
Rsp emfp lp1 50
Rsn emfn ln1 50
Rqp lp1 lp2 3.14
Rqn ln1 ln2 3.14
Lp lp2 inp 10n
Ln ln2 inn 10n
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* static pins through 1 kohm
Ven1 pen 0 {vdd}
Vg01 pg0 0 {c0*vdd}
Vg11 pg1 0 {c1*vdd}
Rpen pen en 1k
Rpg0 pg0 g0 1k
Rpg1 pg1 g1 1k
* rail 1 idle behind its own source, sel low
Vi1 emfp1 0 0.55
Ri1p emfp1 inp1 50
Ri1n 0 inn1 50
Rsel sel 0 1k
Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top
* breakpoints on an idle node hold the time step to 5 ps for 20 ns after the step
Vbrk brk 0 pulse(0 1 {tstep} 5p 5p 0 10p 2000)
Rbrk brk 0 1k

.control
set wr_singlescale
set wr_vecnames
echo "t_step = 30e-9" > lstep_params.txt
echo "step_v = 0.02" >> lstep_params.txt
foreach c 0 1 2 3
  alterparam code=$c
  reset
  op
  let vcm = (v(outp)+v(outn))/2
  if abs(vcm-0.3) > 0.1
    echo "ERROR: operating point at code $c: output common mode $&vcm V"
    quit 1
  end

  * expected step size
  ac lin 1 10meg 10meg
  let a10 = abs(v(outp) - v(outn))
  echo "a10_c$c = $&a10" >> lstep_params.txt

  * step response
  tran 5p 1.28u 0 0.25n
  wrdata lstep_c{$c}.txt v(outp,outn)
  destroy all
end
.endc
.end

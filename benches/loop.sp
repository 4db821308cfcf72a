* loop: replica-bias loop gain, broken at the OTA output with its real load
.include ip/rsb_input.sp
.include ip/rsb_mux.sp
.include ip/rsb_core.sp
.include ip/rsb_ota.sp
.include ip/rsb_bias.sp
.include ip/rsb_ctrl.sp

* supply, source and load
Vdd vdd 0 {vdd}
Vep emfp 0 0.75
Rsp emfp inp 50
Rsn 0 inn 50
* rail 1 idle behind its own source, sel low
Vi1 emfp1 0 0.55
Ri1p emfp1 inp1 50
Ri1n 0 inn1 50
Rsel sel 0 1k
Cl1 outp 0 1p
Cl2 outn 0 1p
Iref vdd iref 50u
* static pins through 1 kohm
Rpen vdd en 1k
Rpg0 vdd g0 1k
Rpg1 vdd g1 1k

* blocks as rsb_top wires them, except that the OTA output (vbto) reaches vbt through the probe
Xin0 inp inn vbt vbb gta0 gtb0 gba0 gbb0 0 rsb_input
Xin1 inp1 inn1 vbt vbb gta1 gtb1 gba1 gbb1 0 rsb_input
Xmux gta0 gtb0 gba0 gbb0 gta1 gtb1 gba1 gbb1 m0 m0b m1 m1b gta gtb gba gbb vbb vdd 0 rsb_mux
Xcore gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd 0 rsb_core
Xota vref vrep vbto vbp vbn pd pdb vdd 0 rsb_ota
Xbias iref pd pdb vbb vbn vbp vref vdd 0 rsb_bias
Xctrl en g1 g0 sel s1 s1b s2 s2b pd pdb m0 m0b m1 m1b vdd 0 rsb_ctrl
* loop-breaking probe, zero at DC
Vinj vbt vbto dc 0 ac 0
Iinj 0 vbto dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(vbt) v(vbto) v(vrep) v(vref) v(xota.n1) v(outp) v(outn) i(vinj)

* operating point checks
op
let vddv = v(vdd)
let vbtv = v(vbt)
let vs1 = v(xota.n1)
let drep = abs(v(vrep) - v(vref))
let vcm = (v(outp) + v(outn))/2
let okop = 1
if drep > 5m
  echo "ERROR: operating point: vrep is $&drep V away from vref"
  let okop = 0
end
if vbtv < 0.5
  echo "ERROR: operating point: vbt low, $&vbtv V"
  let okop = 0
end
if vbtv > vddv - 0.05
  echo "ERROR: operating point: vbt at the supply, $&vbtv V"
  let okop = 0
end
if vs1 < 0.1
  echo "ERROR: operating point: OTA first stage at vss, $&vs1 V"
  let okop = 0
end
if vs1 > vddv - 0.1
  echo "ERROR: operating point: OTA first stage at vdd, $&vs1 V"
  let okop = 0
end
if abs(vcm - 0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  let okop = 0
end
if okop < 1
  quit 1
end
set vbts = "$&vbtv"
set vs1s = "$&vs1"

* middlebrook double injection
* voltage injection
alter vinj ac=1
alter iinj ac=0
ac dec 40 10 10g
let va1 = v(vbto)
let vb1 = v(vbt)
set p1 = $curplot
* current injection, 1 A
alter vinj ac=0
alter iinj ac=1
ac dec 40 10 10g
let va1 = {$p1}.va1
let vb1 = {$p1}.vb1
* current into the load side is i(vinj) reversed; the OTA's share is that less the 1 A
let iload = -i(vinj)
let iota = iload - 1
let tv = -va1/vb1
let ti = -iota/iload

* loop gain
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t0 = real(t[0])
if t0 < 0
  echo "ERROR: loop gain negative at 10 Hz: positive feedback"
  quit 1
end

* crossings by interpolation, since meas would print its results as figures
let f = real(frequency)
let n = length(f)
let fu = -1
let phu = 0
let fg = -1
let gmar = 0
let k = 1
while k < n
  if fu < 0
    if tdb[k-1] >= 0
      if tdb[k] < 0
        let x = tdb[k-1]/(tdb[k-1] - tdb[k])
        let fu = f[k-1]*(f[k]/f[k-1])^x
        let phu = tph[k-1] + x*(tph[k] - tph[k-1])
      end
    end
  end
  if fg < 0
    if tph[k-1] >= -180
      if tph[k] < -180
        let x = (tph[k-1] + 180)/(tph[k-1] - tph[k])
        let fg = f[k-1]*(f[k]/f[k-1])^x
        let gmar = tdb[k-1] + x*(tdb[k] - tdb[k-1])
      end
    end
  end
  let k = k + 1
end
if fu < 0
  echo "ERROR: no unity-gain crossing of the loop gain"
  quit 1
end

* phase and gain margins
let pm = 180 + phu
let ugf = fu/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
if fg < 0
  echo "note: the phase of T does not reach -180 deg below 10 GHz; no gain margin printed"
else
  let gmd = -gmar
  echo "gm_db = $&gmd"
end
echo "vbt_v = $vbts"
echo "vstage1_v = $vs1s"
.endc
.end

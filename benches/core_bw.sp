* core: code-3 bandwidth of rsb_core alone from ideal bias

Vdd vdd 0 {vdd}
* bottom-gate diode of rsb_bias at its 44 uA
Ibb 0 vbb 44u
XB1 nbd vbb 0 0 sg13_lv_nmos w=5.5u l=0.5u ng=2
XB2 nbd vbb 0 0 sg13_lv_nmos w=5.5u l=0.5u ng=2
RL vbb nbd 1.7k
* ideal replica loop, no AC
Vref vref 0 0.3
Eloop nloop 0 vref vrep 1000
Rf nloop vbt 1meg
Cf vbt 0 1u
* balanced gate drive
* the coupling capacitors are shorts in band, and each gate sees the 50 ohm source plus rsb_input's Rg
Vta nta vbt dc 0 ac 0.5
Vtb ntb vbt dc 0 ac 0.5 180
Vbb2 nbb vbb dc 0 ac 0.5
Vba nba vbb dc 0 ac 0.5 180
Rta nta gta 250
Rtb ntb gtb 250
Rba nba gba 75
Rbb nbb gbb 75
* code 3
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vs1b s1b 0 0
Vs2b s2b 0 0
Cl1 outp 0 1p
Cl2 outn 0 1p
Xdut gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd 0 rsb_core

.control
* operating point checks
op
let vcm = (v(outp)+v(outn))/2
* vdd feeds two halves and the quarter-scale replica
let ihalf = -i(vdd)*4/9*1e6
if abs(v(vrep)-0.3) > 0.005
  echo "ERROR: operating point: vrep at $&v(vrep) V, not 0.30 V (replica loop)"
  quit 1
end
if abs(vcm-0.3) > 0.05
  echo "ERROR: operating point: output common mode $&vcm V, not near 0.30 V"
  quit 1
end
if v(vbt) > v(vdd) - 0.02
  echo "ERROR: operating point: vbt at the supply"
  quit 1
end
if ihalf < 300 or ihalf > 550
  echo "ERROR: operating point: $&ihalf uA a half, outside 300-550 uA"
  quit 1
end
echo "ihalf_ua = $&ihalf"
echo "vocm_v = $&vcm"

* gain and bandwidth
ac dec 50 1meg 20g
let gdb = db(v(outp)-v(outn))
meas ac gain_c3_db find gdb at=10e6
if abs(gain_c3_db-6.0) > 1.0
  echo "ERROR: code-3 gain $&gain_c3_db dB at 10 MHz, not near 6 dB"
  quit 1
end
let tgt = gain_c3_db - 3
meas ac bw_c3_hz when gdb=$&tgt fall=1 from=10e6
let bw = bw_c3_hz/1e6
echo "bw_c3_mhz = $&bw"
.endc
.end

* switch_ron: on-resistance of the bus-side gain-code switches over the bus swing
* vbb at ss_cold, from the ac bench's operating point
.param vbbv=0.429

Vdd vdd 0 {vdd}
Vwell wl 0 {vbbv}
Vs2 a2 0 {vbbv}
Vs1 a1 0 {vbbv}
Vm2 b2 0 {vbbv}
Vm1 b1 0 {vbbv}
* seg2's bus-side gate
XS2N a2 vdd b2 0 sg13_lv_nmos w=48u l=0.13u ng=8
XS2P a2 0 b2 wl sg13_lv_pmos w=48u l=0.13u ng=8
* seg1's bus-side gate
XS1N a1 vdd b1 0 sg13_lv_nmos w=24u l=0.13u ng=4
XS1P a1 0 b1 wl sg13_lv_pmos w=24u l=0.13u ng=4

.control
let r2max = 0
let r1max = 0

* vbb +-60 mV covers the +-50 mV bus swing at 0.4 Vppd out
foreach dv -0.06 -0.04 -0.02 0 0.02 0.04 0.06
  let va = 0.429 + $dv
  alter vs2 dc = $&va
  alter vs1 dc = $&va
  let vb = va + 1m
  alter vm2 dc = $&vb
  alter vm1 dc = $&vb
  op
  let r2 = 1m/abs(i(vm2))
  let r1 = 1m/abs(i(vm1))
  echo "swing $dv V: seg2 $&r2 ohm, seg1 $&r1 ohm"
  if r2 > r2max
    let r2max = r2
  end
  if r1 > r1max
    let r1max = r1
  end
end
echo "ron_seg2_max_ohm = $&r2max"
echo "ron_seg1_max_ohm = $&r1max"
.endc
.end

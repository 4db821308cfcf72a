# rsb_ctrl: constraints of the decoder (combinational, on static pins; no clock)
#
# en, g1, g0 come from a register of the accelerator and change only when the buffer is enabled or
# its gain is reprogrammed. There is no clock to time against, and a virtual one would make setup
# slack whatever period is picked and hold slack positive by construction (design review T4).
# Every path from a pin to an output is held instead to a budget:
#
#   budget 2.0 ns. After a code change the buffer itself needs tens of ns: the specification
#   judges its step response 20 ns after the step (ringing row), and the main bench holds each code
#   for 2 us. A decoder that settles within a tenth of those 20 ns adds nothing the analog side
#   can see; the pins' own edges are 1 ns (the benches' convention).
#
# set_min_delay 0: no path may be faster than instantaneous; the decoder has no hold requirement
# of its own, and this makes OpenSTA report a finite hold slack on every path rather than none.
set budget_ns 2.0
set_max_delay $budget_ns -from [all_inputs] -to [all_outputs]
set_min_delay 0.0 -from [all_inputs] -to [all_outputs]

# Pins: 1 ns edges from the accelerator's register.
set_input_transition 1.0 [all_inputs]

# Loads, pF: the gate charge that each output moves over 1.2 V (sh flow/gate_load.sh: ngspice,
# tt, 27 C, the devices each output drives in ip/rsb_core.sp, rsb_bias.sp, rsb_ota.sp); s1, s1b and
# s2, s2b take the larger of their pair, and every load has at least 25 fF added for the wires:
#   s2 123 fF, s2b 109 fF (seg2: 2 x 48 um + 2 x 8 um of gate); s1 65 fF, s1b 57 fF (seg1);
#   pd 15 fF (rsb_bias's diverter and clamps, rsb_ota's pull-down); pdb 3 fF (two 1 um PMOS).
set_load 0.150 [get_ports {s2 s2b}]
set_load 0.090 [get_ports {s1 s1b}]
set_load 0.040 [get_ports pd]
set_load 0.030 [get_ports pdb]

# 5% on-chip variation: early paths 0.95, late paths 1.05
set_timing_derate -early 0.95
set_timing_derate -late 1.05

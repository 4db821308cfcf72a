# path budget
# the static pins have no clock, so every path is held to a tenth of the 20 ns after which a step is judged
# min delay 0 only makes OpenSTA report a hold slack, since the decoder has no hold requirement
set budget_ns 2.0
set_max_delay $budget_ns -from [all_inputs] -to [all_outputs]
set_min_delay 0.0 -from [all_inputs] -to [all_outputs]

# pin edges
set_input_transition 1.0 [all_inputs]

# loads in pF
# gate charge over 1.2 V from flow/gate_load.sh, the larger of each pair, plus at least 25 fF of wiring
# flow/flow.sh measures the gates again, from ip/rsb_mux.sp itself, and stops if a load here is short
set_load 0.150 [get_ports {s2 s2b}]
set_load 0.090 [get_ports {s1 s1b}]
set_load 0.230 [get_ports pd]
set_load 0.030 [get_ports pdb]
set_load 0.420 [get_ports {m0 m1}]
set_load 0.060 [get_ports {m0b m1b}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------------------------------------
# capwidth_seq.sdc: timing constraints of the sequencer
# ---------------------------------------------------------------------------------------------

current_design capwidth_seq

# ---- clock ----
set tck_period 250.0
create_clock -name tck -period $tck_period [get_ports TCK]
set_clock_uncertainty -setup 1.0 [get_clocks tck]
set_clock_uncertainty -hold  0.2 [get_clocks tck]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports ----
# START, CK and PWM are asynchronous to TCK and each passes a two-flop synchroniser. They get a
# quarter period against the TCK rise only to keep the wires to the first flops short. RST_N is
# released on a TCK rise, half a period before the falling-edge flops sample.
set inputs [get_ports {RST_N START CK PWM}]
set_input_delay -clock tck -max [expr {0.25 * $tck_period}] $inputs
set_input_delay -clock tck -min 0.0                         $inputs
set_output_delay -clock tck -max [expr {0.25 * $tck_period}] [all_outputs]
set_output_delay -clock tck -min 0.0                         [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

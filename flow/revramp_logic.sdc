#-------------------------------------------------------------------------------
# revramp_logic.sdc  sequencer constraints against the analog stage
#-------------------------------------------------------------------------------
set period 166.667

#---------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]

#---------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---------------------------------------- drive and load
set analog_inputs  [get_ports {dh dl early ready}]
set driver_outputs [get_ports {run insw crst xsel_a xsel_b sum_a sum_b smp_a smp_b dac_a[*] dac_b[*] os_a os_b}]
set user_outputs   [get_ports {code[*] valid}]

set_input_transition 0.2 [all_inputs]
set_load             0.010 $driver_outputs
set_load             0.020 $user_outputs

#---------------------------------------- analog stage inputs
# Every budget counts from the rising edge of clk at its port, as the analog
# side sees it, so the clock tree's latency is charged to the sequencer's paths.
# The decisions are cleared a tap after the edge (2.0 ns at the fast corner) and
# settle by 153.5 ns in a normal cycle, which is the fine decision at 66.7 ns
# into the low half plus 3.5 ns for the sub-ADC strobe and latches.
set_input_delay -clock clk -min   2.0 $analog_inputs
set_input_delay -clock clk -max 153.5 $analog_inputs

# The reset is asynchronous to clk, so its recovery and removal are not timed.
# Its zero delay only keeps check_setup from listing the port as unconstrained.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

#---------------------------------------- switch driver outputs
# The driver's gates open their first window at tap 2 (17 ns at the fast
# corner), so the controls must settle 17 ns after the rising edge. They must
# not move before 0.5 ns, which the negative minimum delay sets as a hold check.
set_output_delay -clock clk -max [expr {$period - 17.0}] $driver_outputs
set_output_delay -clock clk -min -0.5 $driver_outputs

#---------------------------------------- user outputs
# The user's logic takes code and valid on the next rising edge. Half a period
# is left for its wiring and setup, and 20 fF stands for its inputs and wires.
set_output_delay -clock clk -max [expr {$period / 2.0}] $user_outputs
set_output_delay -clock clk -min 0.0 $user_outputs

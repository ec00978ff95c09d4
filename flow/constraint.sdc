# dll_ctrl clocks and exceptions (ns)

set period 147.49
set half [expr {$period / 2}]

# Clocks
# td rises at 0 and falls half a period later, since it is the carrier through the delay line
create_clock -name td -period $period -waveform [list 0 $half] [get_ports td]
# strobe2 rises 3 to 8 ns after switch 2's window closes at td rising
create_clock -name strobe2 -period $period -waveform {3 8} [get_ports strobe2]
# strobe1 rises 3 to 8 ns after switch 1's window closes at td falling
create_clock -name strobe1 -period $period -waveform [list [expr {$half + 3}] [expr {$half + 8}]] [get_ports strobe1]
# off1 falls as switch 1 turns on, 10 ns or more after td rises (its window opens after that edge) and before td falls
create_clock -name off1 -period $period -waveform [list $half [expr {$period + 10}]] [get_ports off1]
# off2 falls as switch 2 turns on, 10 ns or more after td falls and before td rises
create_clock -name off2 -period $period -waveform [list 0 [expr {$half + 10}]] [get_ports off2]

# The source latency spans where each edge can fall. Setup then launches at the latest edge and
# captures at the earliest, and hold the other way round.
set_clock_latency -source -early 0 [get_clocks {strobe1 strobe2 off1 off2}]
set_clock_latency -source -late 5 [get_clocks {strobe1 strobe2}]
set_clock_latency -source -late [expr {$half - 10}] [get_clocks {off1 off2}]

# Drivers of the clock pins in the neighbouring blocks
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports td]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports {strobe1 strobe2}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {off1 off2}]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Asynchronous inputs
# rst_n is released at any phase of td, so recovery and removal are not timed. Right after it only
# wait_count[0], the synchroniser and the window flops can change, each on its own, so a flop that
# misses its first edge costs one early sample or one period of the start-up wait.
set_false_path -from [get_ports rst_n]

# full enters the two-flop synchroniser on td
set_false_path -from [get_ports full]

# below_k is read as it stands when strobe_k rises. The comparator makes both, so their order is
# judged by the transistor-level benches.
set_false_path -from [get_ports {below1 below2}]

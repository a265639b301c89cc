# Constraints of the self-test logic (rtl/selftest.sv) for the stock flow; times in ns.
# DIV8: the prescaler's output, timed at 400 MHz (the plan holds fmax at ff_cold to 3.0 GHz: 375 MHz).
create_clock -name DIV8 -period 2.5 [get_ports DIV8]
# REF: the tester's reference, 100 MHz.
create_clock -name REF -period 10.0 [get_ports REF]
# Jitter of the ring and of the tester's clock.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DIV8 and REF are asynchronous: every crossing goes through a two-flip-flop synchroniser (req into
# the DIV8 domain, ack back into REF), except the count's paths into PASS and SDO, which are
# quasi-static: the count stands still once ack has fallen, at least two REF edges before the REF side
# raises DONE and shows PASS and SDO.
set_clock_groups -asynchronous -group {REF} -group {DIV8}

# 5 % derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TEST, SHIFT and the limits come from the tester on REF's timing: they change 1 to 3 ns after REF
# rises (the window that the datasheet gives the tester).
set ref_timed [get_ports {TEST SHIFT LIM_LO[*] LIM_HI[*]}]
set_input_delay -clock REF -max 3.0 $ref_timed
set_input_delay -clock REF -min 1.0 $ref_timed
# DONE, PASS and SDO are read by the tester on REF's next rise.
set_output_delay -clock REF -max 2.0 [get_ports {DONE PASS SDO}]
set_output_delay -clock REF -min 0.0 [get_ports {DONE PASS SDO}]
# EN and RST_N are asynchronous: reset is asserted at once and released through two flip-flops in each
# domain, and EN gates the clocks at their first gate.
set_false_path -from [get_ports {EN RST_N}]

# Ports: driven by a kit buffer, loaded with 10 fF; Liberty's fanout limit of 8.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {EN RST_N TEST SHIFT LIM_LO[*] LIM_HI[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {REF DIV8}]
set_load 0.010 [get_ports {DONE PASS SDO}]
set_max_fanout 8 [current_design]

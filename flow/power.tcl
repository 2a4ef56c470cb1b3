set results $::env(RESULTS)

read_db $results/6_final.odb
read_liberty $::env(TYPICAL_LIB)
read_spef $results/6_final.spef
read_sdc $::env(SDC)

# power is read at 2 MHz, the middle of the clock range, not at the timing clock
create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [all_clocks]

read_vcd -scope power_tb/dut $::env(VCD)
report_power -digits 6

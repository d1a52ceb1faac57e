read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design sar_control
if {$env(SPEF) ne ""} {
  read_spef $env(SPEF)
  puts "parasitics read"
}

# activities come from the VCD, so the clock only satisfies read_vcd
create_clock -name conversion -period $env(PERIOD)
set_load $env(LOAD) [all_outputs]
read_vcd -scope testbench/dut $env(VCD)
report_power -instances [get_cells *] -format json > $env(REPORT)

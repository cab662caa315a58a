# Leakage of the test logic at ff_100C_1v95, for the power-down budget.
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design fp_testmode
report_power

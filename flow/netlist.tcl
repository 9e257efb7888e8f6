# Gate netlist with supplies

# Keep the tap, fill and decap cells, because they leak too
read_db $::env(RESULTS_DIR)/6_final.odb
write_verilog -include_pwr_gnd $::env(NETLIST)

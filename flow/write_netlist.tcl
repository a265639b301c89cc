# The routed netlist for flow/to_spice.py. The stock 6_final.v drops every physical-only cell, antenna
# diodes too; this one drops only the fill cells, which hold no devices.
set fill_masters [lsearch -all -inline [find_physical_only_masters] sg13g2_fill_*]
write_verilog -remove_cells $fill_masters $::env(RESULTS_DIR)/6_final.v

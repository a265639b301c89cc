# REF's net keeps its one load, the gate with EN (R1): no port buffer, no repair buffer, no tree
# buffer. flow/run.py checks the routed netlist for it.
set_dont_touch [get_nets REF]

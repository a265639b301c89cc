# Test inputs

Small ngspice `wrdata` files (written with `wr_singlescale` and `wr_vecnames`) typed for the tests of
`capravo/measure.py`: one good file and four broken ones (a garbled number, a short row, no header line,
time running backwards), each of which the reader must refuse; and one noise record against frequency
(`noise_good.txt`, the form that the noise bench writes). All were written for this project.

For `flow/to_spice.py` (tests/test_flow_spice.py): `flow_small.v` and `flow_small_spef.txt`, a small
routed netlist of the selftest pins and its extraction (SPEF) in the forms that OpenROAD writes, with a known
subcircuit; and broken ones, each of which must be refused: a cell the kit lacks, an open input, a file
cut short, a port missing, a constant on a pin, a SPEF cut short, a SPEF net the netlist lacks.

For `flow/run.py` (tests/test_flow_run.py): `flow/`, a work folder in the flow's layout with typed
reports (the timing tables of flow/sta.tcl, the route and finish metrics, a rule-deck database with two
density markers and two spacing markers; the test adds `flow_small.v` as its routed netlist) and a known
answer.

For `tests/test_model.py`: `extracted_small.spice`, a netlist in the form of the core's extraction with
known capacitances on the ring's A and T nets; `model_modes_tb.sv`, a bench of the model's sleep,
prescaler and IBIAS stop; `selftest_ideal.sv`, a behavioural stand-in for the self-test logic with two
plantable slips, for the tests of the self-test bench's readout. All were written for this project.

For `layout/lef.py` (tests/test_lef.py): `lef_pair.sp`, the subcircuit of a two-port block `pair` (input
A, output Y) whose GDS the test draws. Written for this project.

# Test inputs

Small ngspice `wrdata` files (written with `wr_singlescale` and `wr_vecnames`) typed for the tests of
`capravo/measure.py`: one good file and four broken ones (a garbled number, a short row, no header line,
time running backwards), each of which the reader must refuse. All were written for this project.

For `tests/test_model.py`: `extracted_small.spice`, a netlist in the form of the core's extraction with
known capacitances on the ring's A and T nets; `model_modes_tb.sv`, a bench of the model's sleep,
prescaler and IBIAS stop; `selftest_ideal.sv`, a behavioural stand-in for the self-test logic with two
plantable slips, for the tests of the self-test bench's readout. All were written for this project.

# Test inputs

Small ngspice `wrdata` files (written with `wr_singlescale` and `wr_vecnames`) typed for the tests of
`capravo/measure.py`: one good file and four broken ones (a garbled number, a short row, no header line,
time running backwards), each of which the reader must refuse; and one noise record against frequency
(`noise_good.txt`, the form that the noise bench writes). All were written for this project.

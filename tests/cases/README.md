# Test inputs

Small ngspice `wrdata` files (written with `wr_singlescale` and `wr_vecnames`) typed for the tests of
`capravo/measure.py`: one good file and four broken ones (a garbled number, a short row, no header line,
time running backwards), each of which the reader must refuse. All were written for this project.

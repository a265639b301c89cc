* Capravo bench macro: the whole macro from EN rising, top band, VCT = VDD
.include whole.inc
.param tstop=60n tstep=5p
.save v(out) v(div8) i(vdd) v(xdut.enl) v(xdut.vddl)
* KLU: the routed logic makes the circuit about 13 times the analog part's devices (about 15 % faster).
* reltol 3e-4: the row counts OUT's edges in DIV8's periods. The trapezoidal rule at tt: 1627 time points and
* f(OUT) 1.7735 GHz, against Gear's 1955 and 1.7624 at 3e-4 and 2951 and 1.7794 at 1e-4 (doc/design-notes.md)
.options method=trap reltol=3e-4 klu
* steps of at most 20 ps, 19 a period at ff_cold's fmax; ngspice's error control takes shorter ones at edges
.tran {tstep} {tstop} 0 20p
.include record.inc

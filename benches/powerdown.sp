* Capravo bench powerdown: whole macro, ring running, EN falls mid-cycle, REF running; sleep current
.include whole.inc
.param tstop=60n tstep=5p
.save v(out) i(vdd) i(vibm)
* KLU, and steps of up to 1 ns in sleep, where only REF moves: the routed logic makes each step cost about
* 15 times the analog part's
* the trapezoidal rule at reltol 3e-4, as the macro deck
.options method=trap reltol=3e-4 klu
.tran {tstep} {tstop} 0 1n
.include record.inc

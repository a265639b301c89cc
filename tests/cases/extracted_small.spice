* A small netlist in the form of the core's extraction, written for tests/test_model.py: stage 0 has
* 1 + 2 + 3 fF on a0 and t0 (their coupling counted once), stage 1 4 + 5 fF, stage 2 6 fF; the other
* capacitors touch none of them, and the one outside the core's subcircuit is not read.
.subckt other a0 VSS
Cx a0 VSS 100f
.ends other
.subckt core VDD VSS EN a0
X0 VDD vp sp0 VDD sg13_lv_pmos w=1u l=0.26u m=4
Cw0 a0 VSS 1e-15
Cw1 t0 VSS 2f
Cw2 a0 t0 3e-15
Cw3 a1 VSS 4e-15
Cw4 VDD t1 5e-15
Cw5 t2 a2 6e-15
Cw6 vp VSS 7e-15
Cw7 ta0 VSS 8e-15
.ends core

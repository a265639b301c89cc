* Capravo bench bias_vctb: the drawn bias block alone; prints VCTB at both ends of the tuning range.
* EN, VCT through 1 kOhm; VBN from an NMOS diode of the core's reference size (eight fingers 1u/0.5u)
* fed by the bench mirror's {ibias}; VCTB loaded by the three TG PMOS gates of the core (4.4u/0.13u,
* four fingers, channel at mid-rail) and the VCTB and VBN wire loads of benches/wires.inc.
* VCT starts at VDD (operating point), ramps to 0.3 V at 100 ns with a 1 ns edge and stays there:
* the slow direction, VCTB rising on the floor current alone, is the one measured at the end.
.include ibias_src.inc
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xref vbs vbn bench_ibias
XMr1 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr2 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr3 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr4 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr5 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr6 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr7 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMr8 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Ven ens 0 {vdd}
Ren ens en 1k
Vvct vcts 0 PWL(0 {vdd} 100n {vdd} 101n 0.3)
Rvct vcts vct 1k
Xbias vdd 0 en vct vbn vctb bias
* the TGs' PMOS gates on VCTB
Vmid mid 0 {vdd/2}
XMt0 mid vctb mid vdd sg13_lv_pmos w=4.4u l=0.13u ng=4
XMt1 mid vctb mid vdd sg13_lv_pmos w=4.4u l=0.13u ng=4
XMt2 mid vctb mid vdd sg13_lv_pmos w=4.4u l=0.13u ng=4
XCw1 vbn 0 cparasitic c=4f
XCw2 vctb 0 cparasitic c=4f
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vctb) v(vbn)
.tran 1n 700n
.meas tran vctb_top_v FIND v(vctb) AT=100n
.meas tran vctb_mid_v FIND v(vctb) AT=400n
.meas tran vctb_floor_v FIND v(vctb) AT=700n
.meas tran vbn_v FIND v(vbn) AT=700n
.meas tran floor_drop_v PARAM='vdd - vctb_floor_v'
.meas tran floor_creep_mv PARAM='1000 * (vctb_floor_v - vctb_mid_v)'
.end

* Capravo bench noise: .noise of the bias lines that tune the ring, at the DC operating point with EN high
* VBN (the band current's gate line, from the IBIAS diode) and VCTB (the TG PMOS gate), referred to the
* VCT source; the ring itself sits at its DC point, so this reads the bias path's noise only.
.include ../spice/capravo.sp
.include ibias_src.inc
.param vctv={vdd}
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xref vbs ibias bench_ibias
Ven ens 0 {vdd}
Ren ens en 1k
Vvct vcts 0 DC {vctv} AC 1
Rvct vcts vct 1k
Vvdt vdts 0 {vdd/2}
Rvdt vdts vdt 1k
Vband bands 0 {vdd}
Rb3 bands b3 1k
Rb2 bands b2 1k
Rb1 bands b1 1k
Rb0 bands b0 1k
Xdut vdd 0 en ibias vct vdt b3 b2 b1 b0 out div8 capravo_analog
.include wires.inc
Xwires xdut.vbn xdut.vctb xdut.dck xdut.pck ibias 0 capravo_wires
Cout out 0 50f
Xlogic ndiv div8 vdd 0 sg13g2_inv_1
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
noise v(xdut.vbn) vvct dec 4 1k 100meg
noise v(xdut.vctb) vvct dec 4 1k 100meg
setplot noise3
let vctb_density = onoise_spectrum
let vbn_density = noise1.onoise_spectrum
wrdata wave.txt vbn_density vctb_density
.endc

* Capravo bench logicsw_wake: the logic's power switch alone; prints VDDL's lowest, as a drop below VDD in
* percent, while a load like the DIV8 domain's switches on VDDL, and the ENL delay after EN rises.
* EN through 1 kOhm with 100 ps edges rises at 1 ns from sleep (VDDL held at 0). VDDL carries the logic's
* 2.9 pF (its routed cells and wires, build/flow/selftest.sp) and, from 20 ns, the DIV8 domain's clock
* edges: a kit inverter on VDDL (sg13g2_inv_4, the size of the logic's clock buffers' roots) switching
* 0.4 pF at 125 MHz, the DIV8 rate at 1 GHz: 0.48 pC an edge, the charge that the macro bench's dips at
* the DIV8 edges showed (doc/design-notes.md, whole macro). ENL drives the logic's three EN gates.
VDD vdd 0 {vdd}
Ven ens 0 PWL(0 0 1n 0 1.1n {vdd})
Ren ens en 1k
Xsw vdd 0 en vddl enl logicsw
Clogic vddl 0 2.9p
XMe1 ne1 enl 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMe2 ne2 enl 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMe3 ne3 enl 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
Vck cks 0 PULSE(0 {vdd} 20n 100p 100p 3.9n 8n)
Rck cks ckin 1k
Xclk ckb ckin vddl 0 sg13g2_inv_4
Cclk ckb 0 0.4p
.options method=gear reltol=1e-4
.save v(en) v(enl) v(vddl)
.tran 5p 60n
.meas tran t_en WHEN v(en)={vdd/2} RISE=1
.meas tran t_enl WHEN v(enl)={vdd/2} RISE=1
.meas tran enl_delay_ns PARAM='(t_enl - t_en) * 1e9'
.meas tran vddl_min MIN v(vddl) FROM=19n TO=60n
.meas tran vddl_drop_pct PARAM='100 * (vdd - vddl_min) / vdd'
.end

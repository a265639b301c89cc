* Capravo bench outbuf_edge: the output buffer alone at 1 GHz, EN high; prints OUT's 20-80 % edges and the
* duty shift that the buffer adds (duty at OUT less duty at DCK, in points, with its sign).
* DCK from two kit inverters (sg13g2_inv_1) fed through 1 kOhm by a 1 GHz source of 50 % duty and 50 ps
* edges; DCK carries its 2 fF of wire (benches/wires.inc); OUT into the 50 fF pin load.
* Figures over 10 periods from the 10th rising edge, when the driver has settled.
VDD vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vck cks 0 PULSE(0 {vdd} 0.2n 50p 50p 450p 1n)
Rck cks ck0 1k
X1 ck1 ck0 vdd 0 sg13g2_inv_1
X2 dck ck1 vdd 0 sg13g2_inv_1
XCwd dck 0 cparasitic c=2f
Xbuf vdd 0 en dck out outbuf
Cout out 0 50f
.options method=gear reltol=1e-4
.save v(dck) v(out)
.tran 2p 22n
.meas tran tr_a WHEN v(out)={0.2*vdd} RISE=10
.meas tran tr_b WHEN v(out)={0.8*vdd} RISE=10
.meas tran tf_a WHEN v(out)={0.8*vdd} FALL=10
.meas tran tf_b WHEN v(out)={0.2*vdd} FALL=10
.meas tran ou_r1 WHEN v(out)={vdd/2} RISE=10
.meas tran ou_f1 WHEN v(out)={vdd/2} FALL=10
.meas tran ou_r2 WHEN v(out)={vdd/2} RISE=20
.meas tran dk_r1 WHEN v(dck)={vdd/2} RISE=10
.meas tran dk_f1 WHEN v(dck)={vdd/2} FALL=10
.meas tran dk_r2 WHEN v(dck)={vdd/2} RISE=20
.meas tran out_rise_ps PARAM='(tr_b - tr_a) * 1e12'
.meas tran out_fall_ps PARAM='(tf_b - tf_a) * 1e12'
.meas tran out_duty_pct PARAM='100 * (ou_f1 - ou_r1) / ((ou_r2 - ou_r1) / 10)'
.meas tran dck_duty_pct PARAM='100 * (dk_f1 - dk_r1) / ((dk_r2 - dk_r1) / 10)'
.meas tran duty_shift_pts PARAM='out_duty_pct - dck_duty_pct'
.end

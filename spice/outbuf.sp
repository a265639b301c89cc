.subckt outbuf VDD VSS EN DCK OUT
* OUT = DCK while EN is high; EN low forces OUT low at the first stage, never by a clamp on OUT (R2)
* --- NAND2 (DCK, EN) -> NB
* DCK sees 0.64u N + 0.86u P = 1.5u of gate, the load of a 0.5u / 1u inverter. The split sets the duty that
* the buffer adds (the series NMOS pair pulls NB down slowly): drawn and extracted at 1 GHz, 0.62u / 0.88u
* gave -0.55 to -1.32 points, 0.66u / 0.84u +0.02 to +0.17, this split -0.20 to -0.69 (outbuf_edge); the
* balanced 0.66u / 0.84u put the duty at VDT = 0 over mismatch at ff_cold at 35.13 % against 35 (dutymm),
* this split 34.83 %
XMNA NB DCK NS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* EN NMOS at the foot, twice as wide: EN is static, so its gate load costs nothing and the series stack stays fast
XMNE NS EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* DCK PMOS 0.86u: see the split above
XMPA NB DCK VDD VDD sg13_lv_pmos w=0.86u l=0.13u ng=1
* EN PMOS minimum: it only holds NB high in sleep, it never switches at speed
XMPE NB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- output inverter NB -> OUT, about fanout 5 from NB (about 2 fF in) to 50 fF; a third and fourth stage
* (fanout 2.5) would add switched capacitance for no need: 20-80 % edges are 45 to 105 ps at 1 GHz (outbuf_edge).
* N 2.4u / P 4.8u (two 1.2u fingers each): P = 2 N for equal OUT edges; in sleep the off 4.8u PMOS
* leaks about 22 nA at ff_hot (OUT held low)
XMNO OUT NB VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XMPO OUT NB VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
.ends outbuf

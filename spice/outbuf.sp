.subckt outbuf VDD VSS EN DCK OUT
* OUT = DCK while EN is high; EN low forces OUT low at the first stage, never by a clamp on OUT (R2)
* NAND2 (DCK, EN) -> NB, then three inverters tapered about 3x into 50 fF: NB -> N1 -> N2 -> OUT.
* One inverter from NB into 50 fF (fanout about 5 a stage) lost the duty stage's narrow pulses (OUT at
* 0.92 V at ss_hot); the taper passes 100 ps at ff and 195 ps at ss, extracted (design notes)
* --- NAND2 (DCK, EN) -> NB
* DCK sees 0.64u N + 0.86u P = 1.5u of gate, the load of a 0.5u / 1u inverter; the split leans the duty
* low for the duty's low end at ff_cold (design notes)
XMNA NB DCK NS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* EN NMOS at the foot, wider: EN is static, so its gate load costs nothing and the series stack stays fast
XMNE NS EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPA NB DCK VDD VDD sg13_lv_pmos w=0.86u l=0.13u ng=1
* EN PMOS minimum: it only holds NB high in sleep, it never switches at speed
XMPE NB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- NB -> N1, about 1.8u in
* P 1.18u, not 1.2u, sets the buffer's duty shift: -0.23 to -0.56 points over the corners, extracted
* (1.2u: -0.17 to -0.42); about 0.45 points for each 0.1u here (outbuf_edge, schematic, tt)
XMN1 N1 NB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1 N1 NB VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1
* --- N1 -> N2, 0.9u fingers
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=4
* --- N2 -> OUT (50 fF), 1.25u fingers; P = 2 N for equal OUT edges
XMNO OUT N2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4
XMPO OUT N2 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=8
.ends outbuf

.subckt outbuf VDD VSS EN DCK OUT
* OUT = DCK while EN is high; EN low forces OUT low at the first stage, never by a clamp on OUT (R2)
* --- NAND2 (DCK, EN) -> NB
* DCK sees 0.62u N + 0.88u P = 1.5u of gate, the load of a 0.5u / 1u inverter; the split keeps the duty
* that the buffer adds under 0.4 points at every corner (the series NMOS pair pulls NB down slowly)
XMNA NB DCK NS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
* EN NMOS at the foot, twice as wide: EN is static, so its gate load costs nothing and the series stack stays fast
XMNE NS EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* DCK PMOS 0.88u: see the split above
XMPA NB DCK VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
* EN PMOS minimum: it only holds NB high in sleep, it never switches at speed
XMPE NB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- output inverter NB -> OUT, about fanout 5 from NB (about 2 fF in) to 50 fF; a third and fourth stage
* (fanout 2.5) would add switched capacitance for no need: 20-80 % edges are 49 to 110 ps at 1 GHz.
* N 2.4u / P 4.8u (two 1.2u fingers each): P = 2 N for equal OUT edges; in sleep the off 4.8u PMOS
* leaks about 22 nA at ff_hot (OUT held low)
XMNO OUT NB VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XMPO OUT NB VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
* --- estimated wire loads
* NS: stack node inside the NAND, one diffusion strap
XCwNS NS VSS cparasitic c=0.2f
* NB: NAND output to the 6-finger output inverter gates, about 10 um of Metal1/2
XCwNB NB VSS cparasitic c=1.5f
* DCK inside the block: pin to two gates, about 5 um
XCwDK DCK VSS cparasitic c=0.8f
* EN inside the block: pin to two gates, about 5 um
XCwEN EN VSS cparasitic c=0.8f
* OUT inside the block: drains to the pin, about 10 um wide Metal2 (the 50 fF pin load is the bench's)
XCwOU OUT VSS cparasitic c=2f
.ends outbuf

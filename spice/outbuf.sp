* outbuf -- Capravo output buffer: DCK -> OUT into 50 fF (sg13_lv, hand-written)
* Stage 1: NAND2 with EN (EN low forces NB high and OUT low; OUT is never clamped).
* Stage 2: one inverter sized for about fanout 5 into the 50 fF pin load.
* OUT = DCK when EN is high (two inversions). EN is static while the macro runs.
* Wire loads: kit cparasitic, estimated from the wiring each net needs (removed once drawn).
.subckt outbuf VDD VSS EN DCK OUT
* --- NAND2 (DCK, EN) -> NB
* DCK sees 0.62u N + 0.88u P = 1.5u of gate, the load of a Wn 0.5u / Wp 1u inverter (the duty stage's
* restoring inverter drives it); the N/P split sets the duty the buffer adds: 0.5/1.0 gave -2.5 points,
* 0.7/0.8 gave +1.6 points at 1 GHz tt, 0.62/0.88 gives under 0.4 points at every corner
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

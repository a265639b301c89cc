* Capravo bench prescaler_div: the drawn prescaler alone, extracted, clocked above the ring's fmax of each corner.
* PCK comes from a source through 1 kOhm and two kit inv_1, with its 2 fF of wire (benches/wires.inc): 20-80 %
* edges of 26 to 61 ps (ff_cold to ss_hot), each corner's a little slower than the core's PCK (20 to 46 ps
* in the prescale bench), the harder case for the clock NAND's trip point; EN rises through
* 1 kOhm; DIV8 drives one kit gate input. After two DIV8 periods, PCK's rising edges are counted over
* the next four: ratio = count / 4, 8 when every PCK edge toggles stage 1 and each stage halves.
* fclk: the corner's parameter (signoff/prescaler.toml), 20 % above the ring's fmax of the corner.
VDD vdd 0 {vdd}
Ven ens 0 PWL(0 0 0.2n 0 0.3n {vdd})
Ren ens en 1k
Vck cks 0 PULSE(0 {vdd} 0.5n 50p 50p {0.5 / fclk - 50p} {1 / fclk})
Rck cks ck0 1k
Xd1 ck1 ck0 vdd 0 sg13g2_inv_1
Xd2 pck ck1 vdd 0 sg13g2_inv_1
* PCK's wire from the core to the prescaler (benches/wires.inc)
XCw pck 0 cparasitic c=2f
Xpre vdd 0 en pck div8 prescaler
Xl ndiv div8 vdd 0 sg13g2_inv_1
.options method=gear reltol=1e-4
.save v(vdd) v(pck) v(div8)
* DIV8's 7th rise comes near 56 PCK periods after EN
.tran 2p {0.5n + 64 / fclk}
.control
run
let vh = v(vdd)[0] / 2
meas tran div8_t3 when v(div8)=$&vh rise=3
meas tran div8_t7 when v(div8)=$&vh rise=7
let v20 = 0.4 * vh
let v80 = 1.6 * vh
meas tran pck_t20 when v(pck)=$&v20 rise=20
meas tran pck_t80 when v(pck)=$&v80 rise=20
let pck_rise_ps = (pck_t80 - pck_t20) * 1e12
* PCK's rising crossings of VDD/2: a sample above after one below, inside (div8_t3, div8_t7]
let n = length(time)
let above = v(pck) gt vh
let rise = above[1,n-1] * (1 - above[0,n-2])
let inside = (time[1,n-1] gt div8_t3) * (time[1,n-1] le div8_t7)
let count = mean(rise * inside) * (n - 1)
let ratio = count / 4
print pck_rise_ps count ratio
.endc
.end

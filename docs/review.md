# Capravo: review table

The faults found in the plan, each with the bench, test or run that shows it handled, or what is still to
come. R1 to R12 are the first review of the plan; S1 to S3 a second review of the plan and the
specification, made by reading only (each case was then run here where a part exists to run it on).
"Schematic" figures are transistors with estimated wire loads, from `signoff run signoff/capravo.toml`
(report in build/signoff/capravo/report.json) unless another run is named.

| ID | Fault | Where it is handled | Shown by | State |
|---|---|---|---|---|
| R1 | REF clocks the self-test logic in sleep and idle | logic: REF gated by EN at its input, clock gate on TEST, SHIFT or busy | powerdown and power benches with REF at 100 MHz | to come with the logic (pending `sleep_ref_running`); the benches now run the analog macro alone |
| R2 | live paths in sleep; floating ring nodes; a clamp on OUT | bias: EN switch in the VCTB leg, VCTB pulled to VDD; core: every ring node held at a rail, duty node driven to a rail; outbuf: NAND with EN first, OUT never clamped | bench powerdown (ring running, EN falls mid-cycle at 20.37 ns, VCT = VDD, VDT = VDD/2, B = 1111, current averaged 2.0 to 2.5 us after) | handled for the analog blocks; REF to come (R1) |
| R3 | VBN discharged in sleep slows wake-up | changed by S3: IBIAS is now gated by EN, so VBN is re-established at each wake; the VBN line is kept small so that it settles inside the start-up budget | bench startup from a settled sleep (the operating point with EN low), at every corner | handled; see the start-up row |
| R4 | bottom starvers without banded bias | core: PMOS mirror leg into an NMOS diode biases the bottom starvers at the band's ratio | bench bands at tt: f at 0000, 0111, 1111 and the ring's own duty; the project's rows band_step_low, band_step_high, ring_duty | handled; the band range is compressed by the rail capacitors that keep band 0000 running (pending `band_range`) |
| R5 | VCTB a high-impedance node under switching gates | bias: kit MIM capacitor on VCTB and a floor current in the V-to-I | bench tune prints the VCTB ripple at VCT = VDD and 0.3 V | handled |
| R6 | duty stage can't both reach 35/65 % and keep toggling | duty: the VDT inverter a matched copy of the signal inverter, VDT squeezed to 0.17 to 0.79 VDD by kit resistors, input on the TG node T1 | bench duty: five VDT values, no value if any point sticks | handled; rows duty_low and duty_high met on the schematic |
| R7 | slow PCK edges at 100 MHz | core: PCK chain from a starved-inverter output, dummies on the other stages | bench prescale: band and VCT searched for 100 MHz, the prescaler clocked by the core's own PCK; the project's row pck_edge (at most 80 ps at every corner) | handled |
| R8 | fmin spreads by 10^3 across corners; fixed stop times fail | core: a floor pair beside each TG (minimum copies of the starvers) bounds fmin; bench driver: runs stop on counted periods, lengthened until the periods have settled | bench tune at every corner: each 0.3 V run takes about a minute | handled |
| R9 | fmax floor set at the wrong corner | core: starving current sized at 1.32 V; ff_cold held under 3.0 GHz | bench tune at every corner (schematic); extracted after the core is drawn | run at every corner: the ff corners clear 1.32 GHz (2.69 GHz worst), the ss corners miss it (1.14 GHz at ss_cold; docs/design-notes.md, "Targets missed"); extraction to come |
| R10 | logic leakage could take the power-down row | logic: at most 32 flip-flops, dfrbpq_1, no decap fill | docs/design-notes.md: Liberty-based estimate | estimate made (1.16 uA against a 1.0 uA budget); the routed logic's leakage to come |
| R11 | self-test handshake breaks with a slow, stopped or reset DIV8 | logic: four-phase req/ack, synchronised resets, time-out | rtl bench cases | to come with the logic |
| R12 | CI past 40 minutes | bench driver: searches on the analog blocks only, secant on log f in at most four runs; runs stop on counts | CI's time and each bench's time in the README | handled for the analog benches |
| S1 | the REF-timed window gates the DIV8 clock directly: a cut pulse can corrupt the count, and the closed gate removes the edges that the handshake needs | logic: the window is synchronised into the DIV8 domain and enables the counter; the DIV8 clock runs from before req rises until ack has fallen and is switched only while the counter is disabled | rtl bench case (to come) | rule recorded; pending `selftest_window_sync` |
| S2 | the REF clock stops before the logic sees TEST low, so a second test returns the first result | logic: busy stays high until the REF domain has sampled TEST low and returned to idle | rtl case: two tests at different frequencies with no SHIFT between them (to come) | rule recorded; pending `selftest_test_low_seen` |
| S3 | the macro sank the 20 uA of IBIAS in sleep, which the power-down figure left out | bias: the IBIAS path is gated by EN; the powerdown figure counts the IBIAS pin current with the VDD current; the start-up bench starts with the path off | bench powerdown (idd_ua = VDD + IBIAS pin; iibias_ua on its own, the project's row sleep_ibias_pin) and bench startup | fixed |

# startup_300m, attempt 3: the cause probed, and the IBIAS pin's swing reduced

Row: wake from a 1 us sleep to a period within 1 % of the period 300 ns on, at the VCT that gives
300 MHz, at most 30 ns (project row, R14). Missed at ff_hot only: 31.4 ns (attempt 2).

Runs: the wake deck at ff_hot, VCT = 0.445 V (the search's VCT for 300 MHz), extracted core, copies of the
run folder of `signoff sim signoff/capravo.toml wake --corner ff_hot` with more nodes saved and one
change each; settling by capravo.measure.settling_time as the bench takes it.

| run | change | settling |
| --- | --- | --- |
| A | none | 31.36 ns |
| B | bias XMen 2u/0.5u (less leakage from VCTB in sleep) | 40.78 ns |
| C | bias XMen 1u/1u | 39.18 ns |
| R1 | rhigh 0.5u x 3.7u between the IBIAS pin and the diode: pin 0.16 V higher when running | 34.34 ns |
| R2 | rhigh 0.5u x 7.4u: pin 0.32 V higher | 34.48 ns |
| D | bench only: the reference mirror 4u/1u in place of 16u/4u (diagnostic, not a fix) | 20.40 ns |

What sets the tail (run A): the period starts 2.8 % short and creeps to 1 % by 31 ns, with VBN, the
band current's gate line, 12 mV high 10 ns after wake and 1.4 mV high at 30 ns. The IBIAS pin current
is 30.6 uA 1 ns after wake, 23.8 uA at 10 ns, 20.5 uA at 30 ns, against 20.1 uA settled. In sleep the pin
is open (S3), so the bench's reference mirror rises into triode at VBS; at wake its output device returns
to saturation and the channel charge that leaves its drain end kicks its gate 87 mV down (0.686 to
0.599 V), which its diode restores in about 10 ns. The macro mirrors that excess current into the band
array. VCTB is not the cause: it is kicked 30 mV down when EN falls and back when EN rises; with a
reference whose gate is kicked less (run D) the row is met with 9.6 ns to spare.

Why the macro cannot remove it: the excess is the reference's own current, so any path that passes it
to the array passes the excess; a filter slow enough to hide a 10 ns tail (tens of ns) would also hold
the band current back at a cold start, where the start-up row (VCT = VDD, 20.0 ns worst) has 10 ns to
spare; holding the pin near its running voltage in sleep would sink the reference's 20 uA, which the
power-down row counts (S3, row sleep_ibias_pin). Lowering the pin's swing (R1, R2) did not help: the kick
comes from the output device leaving triode, which a smaller swing does not avoid. Less leakage in the
V-to-I leg (B, C) moved VCTB's sleep level further and made it worse.

Result: missed; the row stands with its best figure, 31.4 ns at ff_hot, as out of reach for the macro
with this reference. The datasheet is to state the reference's part: its output device's gate must not
be kicked by the pin's return from VBS (a cascoded output or a small output device; run D).

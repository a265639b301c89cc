# startup_300m, attempt 2: the VCTB generator's final form

Row: wake from a 1 us sleep to a period within 1 % of the period 300 ns on, at the VCT that gives
300 MHz, at most 30 ns (project row, R14).

Change: the VCTB generator of doc/design-notes.md (V-to-I W/L 1/4 with a VBN floor into a PMOS diode over
an NMOS diode bridged by rhigh, 4u/1u each, about 18 uA at VCT = VDD at tt), which settles VCTB four times
faster than attempt 1's load.

Result, extracted core, bench wake, CI run of commit 22814c4: 31.4 ns at ff_hot, 26.1 at ff_cold, 26.7
at tt, 25.3 at ss_hot, 17.1 at ss_cold. Missed at ff_hot. Kept (fmax, duty and start-up rows need it).

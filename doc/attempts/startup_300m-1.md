# startup_300m, attempt 1: VCTB held through sleep

Row: wake from a 1 us sleep to a period within 1 % of the period 300 ns on, at the VCT that gives
300 MHz, at most 30 ns (project row, R14).

Before: in sleep a PMOS pulled VCTB to VDD, and after wake VCTB slewed back on the V-to-I current alone:
52.6 ns at 300 MHz, tt (first cut, schematic, scratch run of the startup deck at that VCT).

Change: EN switches at both ends of the VCTB generator (XMsw at VDD, XMen at VSS) and no pull-up, so the
0.18 pF MIM holds VCTB through sleep (spice/bias.sp, R14).

Result: about 28 ns at tt on the schematic (scratch runs of `signoff sim` one corner at a time, recorded
in doc/design-notes.md, "fmax at ss short of the 1.25 GHz schematic budget"). Kept; it did not bring
every corner under 30 ns on the extracted core (attempt 2).

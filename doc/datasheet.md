# Capravo datasheet

Capravo is a wide-range ring VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V nominal, 1.08 to
1.32 V, -40 to 85 C). A three-stage current-starved inverter ring is tuned by a transmission gate at
each stage's output (VCT on the NMOS gates, its complement VCTB on the PMOS gates), a 4-bit band array
sets the starving current, a duty stage moves the output duty with VDT, a buffer drives 50 fF on OUT and
a divide-by-8 prescaler gives DIV8. A frequency self-test counts DIV8 over 1024 cycles of a 100 MHz
reference, compares the count with two limits and shifts it out, so that a production tester needs no
counter. EN puts the whole macro to sleep, logic included. There is no trim: every figure is untrimmed.

Every figure below names its run and its source: **extracted** (the drawn core extracted by Magic,
capacitance only, with the bias block, buffer, prescaler and the logic's power switch as schematics with
estimated wire loads in the runs of ab6b20a and bde8ca9, and drawn and extracted too from 996f092 on,
and the self-test logic as its routed netlist of kit cells), **schematic** (no
drawn part), or **model** (`model/capravo.sv`). "CI" is the run of `.ci/run` that the README names.

## Block diagram

```
               EN VCT              IBIAS(20u in) B[3:0]      VDT
                |  |                  |           |           |
  +-------------v--v---+  VBN     +---v-----------v-----------v---------------------+
  | bias                |<--------| core (drawn)                                    |
  |  VCT -> VCTB, with  |  VCTB   |  IBIAS diode, gated by EN, in the band row      |
  |  a VBN floor        |-------->|  band array -> top and bottom starvers          |
  |  (held in sleep)    |         |  3 x [starved INV -> TG(VCT, VCTB)]             |
  |                     |         |  duty stage (VDT) -> DCK ------------------------+--> outbuf --> OUT (50 fF)
  +---------------------+   EN -->|  PCK chain ---------------------------------PCK--+--> prescaler (/8) --> DIV8
                                  +-------------------------------------------------+                      |
   EN --> logicsw: header VDD -> VDDL (off in sleep); ENL once VDDL is up                                      |
   REF(100 MHz) RST_N TEST SHIFT LIM_LO[11:0] LIM_HI[11:0] --> selftest (on VDDL) <--------------------------+
                                                              --> DONE PASS SDO
```

## Pins

| Pin | Dir | Function and electrical notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V; the logic's supply VDDL is internal, behind a PMOS header from VDD |
| EN | in | high runs the macro. Low: the ring, the bias and the logic stop; OUT and DIV8 low; DONE, PASS and SDO low; no current through IBIAS; the test state is lost. Asynchronous |
| IBIAS | in | 20 uA sunk into the macro from a PMOS current source on its own supply (the bench uses a 16u/4u mirror). The macro opens this path while EN is low, so the pin rises to the source's supply in sleep and returns at wake: give each macro its own reference branch (below) |
| VCT | in | tuning, 0.3 V to VDD; f rises with VCT. High impedance (a MOS gate and the TG gates) |
| VDT | in | duty, 0 to VDD; the duty of OUT rises with VDT; VDD/2 gives 50 to 59 % at 500 MHz. OUT toggles rail to rail at VDT = 0 and VDD from 500 MHz to the ring's fmax at every corner (rows duty_low, duty_high, duty_ends_full_swing). Loaded by a kit resistor divider, about 110 kOhm to an internal level while EN is high (design values of spice/duty.sp), open in sleep |
| B3, B2, B1, B0 | in | band, binary-weighted, static: the band current is IBIAS/8 x (1 + B); 1111 is the top band, where the rows below are taken |
| OUT | out | the clock, into up to 50 fF |
| DIV8 | out | OUT / 8 (TSPC prescaler); the self-test's counted clock; into a kit gate input |
| REF | in | self-test reference, 100 MHz; may run through sleep, where one gate with EN is its only load |
| RST_N | in | self-test reset, active low; asynchronous; released through two flip-flops in each clock domain |
| TEST | in | on REF: high starts one count window, once TEST has been seen low since reset or the last test |
| SHIFT | in | on REF: with DONE high, each REF rise with SHIFT high steps SDO to the next lower count bit |
| LIM_LO[11:0], LIM_HI[11:0] | in | pass limits, inclusive, unsigned; hold them from TEST until PASS is read |
| DONE | out | the window and its hand-over are finished: PASS and SDO are valid |
| PASS | out | DONE, no error, count not saturated and LIM_LO <= count <= LIM_HI |
| SDO | out | the count, MSB first; low throughout when the test ended in error |

## Operating conditions

| Condition | Value |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| IBIAS | 20 uA, sunk, one branch a macro |
| VCT | 0.3 V to VDD (specified range) |
| REF | 100 MHz, edges of 100 ps in the benches; only the self-test uses it |
| Load | OUT 50 fF; DIV8, DONE, PASS, SDO one kit gate input each (10 fF in the flow's timing) |

## Characteristics

Figures of the CI run of `.ci/run` on a clean clone of commit 348085d (2026-12-27;
`build/signoff/capravo/report.json` and each bench's `command.log` under `build/signoff/capravo/spec/`),
at the locked corners: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold (ss, 1.08 V, -40 C), ff_hot
(ff, 1.32 V, 85 C), ff_cold (ff, 1.32 V, -40 C). Min and max are over the corners that the row names, with
the corner beside them; typ is tt. Top band (1111), 50 fF on OUT, IBIAS 20 uA, unless the row says
otherwise. Every analog block is drawn and extracted; the nets between them carry estimated wire loads.

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|
| fmax | VCT = VDD | 1.081 GHz (ss_hot) | 1.739 GHz | 2.596 GHz (ff_cold) | >= 1.0 GHz | extracted | tune |
| fmin | VCT = 0.3 V | 27.5 MHz (ss_cold) | 60.0 MHz | 106.4 MHz (ff_hot) | | extracted | tune |
| Tuning ratio fmax / fmin | VCT 0.3 V to VDD | 23.0 (ff_hot) | 29.0 | 39.8 (ss_cold) | >= 8 | extracted | tune |
| f against the band | VCT = VDD, B = 0000 / 0111 / 1111 | | 1029 / 1561 / 1739 MHz | | f(0111)/f(0000) >= 1.1, f(1111)/f(0111) >= 1.1 (1.517, 1.114) | extracted | bands |
| Band step at the major carry, f(1000) / f(0111) | VCT = VDD, 20 mismatch samples, tt | 1.012 | | 1.032 | >= 1.005 | extracted | carry |
| Duty of OUT, VDT = 0 | 500 MHz (the seed VCT, 488 to 490 MHz) | 23.8 % (ff_hot) | 28.9 % | 28.9 % (tt) | <= 35 % | extracted | duty |
| Duty of OUT, VDT = VDD | 500 MHz | 66.9 % (ff_hot) | 74.9 % | 76.2 % (ff_cold) | >= 65 % | extracted | duty |
| Duty of OUT, VDT = VDD/2 | 500 MHz | 50.5 % (ff_hot) | 56.6 % | 59.3 % (ss_cold) | | extracted | duty |
| Duty at VDT = VDD over mismatch | 500 MHz, 10 samples, ss_hot | 68.7 % | | 74.1 % | >= 65 % | extracted | dutymm |
| Duty at VDT = 0 over mismatch | 500 MHz, 10 samples, ff_cold | 21.5 % | | 31.8 % | <= 35 % | extracted | dutymm |
| Duty at VDT = 0 | the VCT for 1 GHz (975 to 977 MHz) / VCT = VDD | 20.9 / 22.2 % (ff_hot) | 26.5 / 31.3 % | 30.1 / 33.9 % (ss_cold) | | extracted | dutyends |
| Duty at VDT = VDD | the VCT for 1 GHz / VCT = VDD | 64.9 / 67.9 % (ff_hot / ff_cold) | 69.3 / 74.3 % | 72.4 / 76.6 % (ss_hot) | | extracted | dutyends |
| Ring periods without a full OUT period (0.9 VDD) | VDT = 0 and VDD, the VCT for 1 GHz and VCT = VDD, 16 periods each | 0 | 0 | 0 | 0 | extracted | dutyends |
| Duty at VDD/2 over mismatch (stretch) | 500 MHz, 20 samples, tt | 54.4 % | | 58.2 % | 44 to 56 % (missed: 15 samples) | extracted | dutymid |
| Duty shift, 200 MHz to 1 GHz (stretch) | VDT = VDD/2 | 0.04 points (ff_hot) | 3.27 points | 13.2 points (ss_cold) | <= 5 points (missed) | extracted | dutyshift |
| The ring's own duty | VCT = VDD, tt | | 51.2 % | | 45 to 55 % | extracted | bands |
| Start-up, EN rising to a period within 1 % of final | VCT = VDD, from a settled sleep; final: the period 100 ns on | 14.3 ns (ss_cold) | 18.4 ns | 19.4 ns (ff_cold) | <= 30 ns | extracted | startup |
| Wake at the VCT for 1 GHz | after a 1 us sleep; final: the period 100 ns on | 14.6 ns (ss_cold) | 21.7 ns | 23.3 ns (ff_hot) | <= 30 ns | extracted | wake |
| Wake at the VCT for 300 MHz | after a 1 us sleep; final: the period 300 ns on | 16.6 ns (ss_cold) | 26.5 ns | 34.5 ns (ff_hot) | <= 30 ns (missed at ff_hot: out of reach with the bench's reference, `signoff/pending`) | extracted | wake |
| VCT for 1 GHz | top band | 0.669 V (ff_cold) | 0.758 V | 0.976 V (ss_hot) | | extracted | wake |
| Power at 1 GHz | tt, VCT for 1 GHz (1001 MHz), test mode idle, REF running | | 0.845 mW | | <= 1.0 mW | extracted, whole macro with the routed logic | power |
| Power-down current, VDD plus IBIAS pin | EN low, ff_hot (1.32 V, 85 C), REF running | | | 0.399 uA | <= 2 uA | extracted, whole macro with the routed logic | powerdown |
| of which into the IBIAS pin | EN low, ff_hot | | | 0.108 uA | <= 0.2 uA | extracted | powerdown |
| The logic's EN (ENL) high after EN rises | VCT = VDD, whole macro | 2.4 ns (ff_cold) | 3.6 ns | 5.7 ns (ss_hot) | | extracted, whole macro | macro |
| The logic's supply VDDL: its lowest below VDD while DIV8 runs | VCT = VDD, test mode idle | 6.0 % (ff_hot) | 6.4 % | 7.6 % (ff_cold: 1.220 V) | | extracted, whole macro | macro |
| f(OUT) / f(DIV8) | VCT = VDD, whole macro | 8 (all five) | 8 | 8 | 7.99 to 8.01 | extracted, whole macro | macro |
| Prescaler at 100 MHz | band 0000, VCT searched, clocked by the core's own PCK | 8 (all five) | 8 | 8 | 7.99 to 8.01 | extracted | prescale |
| PCK 20-80 % rise | 100 MHz | 21.5 ps (ff_cold) | 30.1 ps | 46.9 ps (ss_hot) | <= 80 ps | extracted | prescale |
| Self-test count error, \|count - f/8 x 10.24 us\| | VCT = VDD and 0.3 V | 0.345 (ff_hot) | 0.939 | 0.939 (tt) | <= 1 count | model, with rtl/selftest.sv in Icarus | selftest |
| Model against the transistors | three check points of a seven-point VCT grid | 0.39 % (ss_hot) | 2.36 % | 4.39 % (ss_cold) | <= 5 % | model against extracted | model |
| Self-test logic: bench failures, unknown outputs after reset | Icarus | | 0 of 1081 checks, 0 of 13500 | | 0 | RTL (as the flow builds it) | rtl |
| Self-test logic: setup, hold slack; route violations | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5 % derate, DIV8 at 400 MHz, REF at 100 MHz | | 0.339 ns, 0.064 ns; 0 | | >= 0, >= 0; 0 | routed (stock OpenROAD flow) | flow |

## Curves

Drawn by `doc/curves.py` (`make curves`) from the runs named under each; each PNG names its source
folder in its Comment chunk.

![f against VCT](curve-vct.png)

f against VCT at the top band, the five corners: lines are the model with each corner's fitted
parameters, dots the extracted grid points that the model bench fitted and checked (CI run of f8d5875,
bench model, before the reference moved into the core and the duty stage changed; the model's figures
of the later run are in the table). The full curve at every corner comes from the model: a transistor sweep of it is too long for
CI (one corner, tt, is `make sweep-vct`, within 2.3 % of the model's tt line: `doc/sweeps.md`).

![f against the band](curve-band.png)

f against B at VCT = VDD, tt: the 16-band sweep on the extracted core (`make sweep-bands`, on the files of commit 58afd52, `doc/sweeps.md`)
and the model's band law, fitted at 0111 and 1111 only (CI run, bench model at tt).

![duty against VDT](curve-duty.png)

Duty of OUT against VDT at 500 MHz, the five corners (CI run of f8d5875, bench duty, extracted): the duty
stage as it was before its copy's pull-down was capped (R20); the curve has not been drawn again for the
present stage, whose levels at VDT = 0, VDD/2 and VDD are the table's.

![start-up](curve-startup.png)

Start-up at tt, VCT = VDD, from a settled sleep: each period of OUT against the period 300 ns on (CI
run of f8d5875, bench startup, extracted; the bench now judges against the period 100 ns on).

![The drawn core](core-layout.png)

The drawn core, 100.8 x 52.9 um, and under it its band row enlarged, in two halves, left first: dummy,
B3 R B2 B1 R B3 B3 R B2 B3 R base | B0 R B3 B2 R B3 B3 R B1 B2 R B3, dummy, where R is a finger of the
IBIAS diode (`make plot`, from `layout/core.py`).

## Using the macro

The figures here are the characteristics table's (CI run of 348085d, extracted, whole macro where the
table says so) and, for the bands, `make sweep-bands` (extracted core).

- **Wake and sleep.** EN rising starts the ring from a held state; the period is within 1 % of its final
  value after at most 19.4 ns at VCT = VDD from a settled sleep (row startup), and 23.3 ns at the VCT for
  1 GHz after a 1 us sleep (row startup_1g). At the VCT for 300 MHz the wake after a 1 us sleep takes up
  to 34.5 ns at ff_hot (row startup_300m, which misses 30 ns, see the table). VCTB is held on its MIM
  through sleeps of about 1 us, the wake rows' case, so a lane wakes at its own VCT with little slew of
  the tuning line. Over longer sleeps leakage, highest at the hot corners, pulls VCTB toward VDD, and the
  wake at mid VCT must then slew the line back, which the wake rows do not show: no run of the present
  design measures a sleep longer than 1 us at mid VCT (the start-up row, at VCT = VDD, starts from a
  settled sleep). EN falling stops everything within a few nanoseconds, the logic included; a test under
  way is lost.
- **Choosing VCT and the band.** The frequency rises with VCT and with B. The top band, 1111, covers
  60.0 MHz to 1.74 GHz at tt over VCT = 0.3 V to VDD and at least 1.0 GHz at every corner at VCT = VDD.
  The band law at VCT = VDD is compressed: 1.03 to 1.74 GHz from 0000 to 1111 at tt (the curve above is
  the sweep of an earlier layout), so the
  band mostly moves the low end of the tuning range. For a target frequency, the model
  (`model/capravo.sv` with a corner's `capravo_params.svh`) gives the VCT; the model lies within
  4.39 % (ss_cold; 0.39 to 4.39 % over the corners) of the transistors at the check points of the VCT grid (row model_agreement).
- **Duty.** VDT = VDD/2 gives 50 to 59 % at 500 MHz (50 +/- 6 points over mismatch is a stretch row,
  missed, see the table); VDT = 0 and VDD reach 35 % and 65 % at 500 MHz at every corner (rows duty_low,
  duty_high), and in each of the ten samples of the project's own fixed draw at VDT = 0 at ff_cold and at
  VDD at ss_hot (rows duty_low_mismatch, duty_high_mismatch). Over mismatch a share of parts misses the
  bottom end: mean plus three sigma is 35.5 % at ff_cold and 35.3 % at tt, where the bottom at the corner
  is highest (ten samples run outside CI); the top at ss_hot clears 65 % by three sigma (mean less three
  sigma 65.8 %). The top is lowest at ff_hot (66.9 % at the corner), where ten samples of the same draw,
  run outside CI, gave 64.8 to 68.8 %, one under 65 % (`signoff/pending`). OUT toggles rail to rail at
  VDT = 0 and at VDD from 500 MHz up to the ring's fmax at every corner: at the VCT for 1 GHz the ends
  give 20.9 to 30.1 % and 64.9 to 72.4 %, at VCT = VDD 22.2 to 33.9 % and 67.9 to 76.6 % (row
  duty_ends_full_swing, bench dutyends: every one of 16 ring periods gives an OUT period of at least
  0.9 VDD); the levels between the ends were run at 500 MHz only. The duty moves with frequency at a
  fixed VDT, by up to 13.2 points between 200 MHz and 1 GHz at ss_cold (stretch row duty_shift, missed).

## The reference current: one branch a macro

In sleep the macro opens the IBIAS path (the power-down row counts the pin's current, so the pin is not
held at its voltage): the reference's output device goes into triode and its gate line moves. When
several macros hang on one mirror bank, each sleep or wake of one of them steps the current of the
others. The bench `sharedref` (`make sweep-sharedref`: macros A and B on one bank of three 16u/4u PMOS
devices, both near 1 GHz; A sleeps 200 ns and wakes while B runs) records B's single periods against its
mean over the ten periods before A's sleep (extracted core, `make sweep-sharedref` on the files of
commit 58afd52):

| Corner | B's period | largest change within 20 ns of A's sleep | of A's wake | 50 to 60 ns after either | B's last ten periods |
|---|---|---|---|---|---|
| tt | 1.003 ns | 2.07 % | 2.12 % | 0.20 % | -0.006 % |
| ff_hot | 1.002 ns | 2.41 % | 2.48 % | 0.39 % | +0.021 % |

So that a running lane's clock does not step by 2 % for tens of nanoseconds whenever a neighbour
sleeps or wakes, give each macro its own reference branch: its own diode, or an
output whose gate line the other branches don't move (a cascode). The benches feed each macro from its
own 16u/4u PMOS mirror on its own supply.

## Clock noise (an estimate)

ngspice's devices are silent in transient and it has no periodic noise analysis, so the clock's phase
noise here is an estimate of one share of it: the bias path's. `.noise` at the DC operating point gives
the noise density of the two bias lines that tune the ring, VBN (the band current's gate line) and VCTB
(the TG PMOS gate), with the bench's reference mirror; a small current drawn from each line in a
transient run gives the frequency's sensitivity to it; L(f) = 10 log10(sum (K_i v_i)^2 / (2 f^2)) adds
the two as uncorrelated. At tt, VCT for 1 GHz (0.999 GHz), top band (`make noise` on the files of commit 58afd52, extracted
core):

| Offset | v_n VBN | v_n VCTB | L(f), bias path only |
|---|---|---|---|
| 100 kHz | 23.6 nV/rtHz | 47.7 nV/rtHz | -65.8 dBc/Hz |
| 1 MHz | 11.5 nV/rtHz | 24.7 nV/rtHz | -91.8 dBc/Hz |
| 10 MHz | 9.1 nV/rtHz | 20.5 nV/rtHz | -113.5 dBc/Hz |

Sensitivities: K_VBN = +1.97 MHz/mV, K_VCTB = -1.16 MHz/mV. The bench mirror's two PMOS devices are in
these figures; the ideal 20 uA source behind them, the supply and the ring's own devices are not; the ring's own noise adds to them, so the clock's
phase noise is at least this. A PLL around the macro (the planned later work) suppresses it inside its
bandwidth.

## Stability and start-up of the bias

The macro holds no feedback amplifier and no self-biased block: its reference is the 20 uA on IBIAS
from outside, mirrored, and VCTB comes from an open V-to-I on VCT into diode loads. No loop-stability
run and no start-up run of a self-biased cell apply. The ring's own start-up from EN is a row
(startup, startup_1g, startup_300m).

## Tester procedure (self-test)

The self-test counts DIV8 over a window of 1024 REF cycles: 10.24 us at 100 MHz. Its figures come from
the CI run of 348085d: the count error from the model with the RTL, the timing from the routed logic, the
wake of the logic's EN from the whole macro (extracted core); the DIV8 range is the logic bench's (RTL). The expected count is

    count = f(DIV8) x 1024 / f(REF) = f(OUT) / 8 x 10.24 us = f(OUT) x 1.28 us      (at f(REF) = 100 MHz)

within +/- 1 count (the window's two ends each fall anywhere within a DIV8 period; row selftest_count:
at most 0.939 on the model). 1 GHz gives 1280; one count is 0.78 MHz of f(OUT). The counter holds 0 to 4094;
4095 means saturation (DIV8 at 399.9 MHz or faster) and fails. The logic's timing closes with DIV8 at
400 MHz and REF at 100 MHz (rows slack_setup, slack_hold).

Timing of the pins (the flow's constraints, `flow/selftest.sdc`): TEST, SHIFT, LIM_LO and LIM_HI are
sampled on REF's rise; drive them so that they change 1 to 3 ns after a REF rise. DONE, PASS and SDO
change after a REF rise and are settled 8 ns after it: strobe them just before the next REF rise. EN and
RST_N are asynchronous.

1. **Set up.** VDD, IBIAS (20 uA from its own branch), VCT, VDT and B as for the frequency to test; TEST
   and SHIFT low; REF running at 100 MHz.
2. **Wake.** EN high. Wait for the ring and the logic's supply: 100 ns is ample (the ring settles within
   20 ns at VCT = VDD; the logic's own EN rises once its supply is up, 2.4 to 5.7 ns after EN).
3. **Reset.** RST_N low for at least one REF cycle, then high; keep TEST low for at least four REF cycles
   after RST_N rises (two for the reset's release, one to see TEST low, one spare). DIV8 must be running
   (EN high) for the counter's own reset to release.
4. **Limits.** Set LIM_LO and LIM_HI (below) and hold them until PASS has been read.
5. **Start.** TEST high. A pulse of one REF cycle or a level held high both start exactly one window,
   from the first REF rise that samples TEST high.
6. **Wait for DONE.** DONE rises after the window (1024 REF cycles) and the hand-over of the count
   between the clock domains (two to three DIV8 periods and about four REF cycles): about 1030 REF
   cycles after that rise with DIV8 at 100 MHz or more. If DIV8 is stopped or too slow to hand the count
   over (under about 0.6 MHz), the test ends by its time-out, at most 512 REF cycles after the window:
   DONE high, PASS low. Poll DONE, or wait a fixed 1600 REF cycles (16 us).
7. **Read PASS** while DONE is high.
8. **Shift the count out.** With DONE high, SDO shows count bit 11: read it. Then hold SHIFT high: each
   REF rise that samples it steps SDO to the next lower bit (10, 9, ... 0); read SDO after each rise,
   before the next. Twelve reads (eleven shifts) give the count MSB first; one more shift wraps to bit
   11. SHIFT low holds SDO's bit. With an error (DONE high, PASS low) SDO stays low for all twelve bits:
   no count was taken.
9. **End.** TEST low. DONE, PASS and SDO hold until the next TEST or a reset. The next test may start
   once the logic has seen TEST low (one REF cycle); if TEST was already low when DONE rose, at once.
   EN low ends everything and loses the result.

Setting the limits for a target f0 with tolerance +/- t (f(REF) = 100 MHz):

    LIM_LO = floor(f0 (1 - t) x 1.28 us)
    LIM_HI = ceil (f0 (1 + t) x 1.28 us)

Example: 1 GHz +/- 2 %: 980 MHz x 1.28 us = 1254.4, so LIM_LO = 1254; 1020 MHz x 1.28 us = 1305.6, so
LIM_HI = 1306. These limits widen the band by up to one count at each end (0.78 MHz, 0.08 % at 1 GHz),
so no part inside the tolerance fails; narrow each by one count to reject every part outside it at the
cost of failing some within 0.08 % of the edge. With another REF frequency f_REF, replace 1.28 us by
128 / f_REF. Measurable range: f(DIV8) from 1 to 399 MHz (f(OUT) 8 MHz to 3.19 GHz), the range of the
logic's bench.

Test time: reset and set-up about 0.1 us, the window 10.24 us, the hand-over and DONE about 0.1 us, the
shift 0.12 us: about 10.6 us a frequency at REF = 100 MHz.

## The model

`model/capravo.sv` holds `capravo`, the macro's pins with the analog behaviour (`capravo_vco`, real
numbers for IBIAS, VCT and VDT) and the self-test logic (`rtl/selftest.sv`) under them. Compile it with
Icarus (`iverilog -g2012 -I <folder of capravo_params.svh> model/capravo.sv rtl/selftest.sv`); its
parameters are one corner's `capravo_params.svh`, and `model/capravo_params.svh` is the typical set.
The laws (frequency against VCT and band, duty against VDT, start-up delay) are in the README and at the
head of the file. What it leaves out: the duty's frequency dependence, the band current's last creep
after a wake, the bands under 0111 other than by the law's extrapolation, and any stopping current of
its own (it stops the ring below IBIAS = 2 uA); `signoff/pending` lists each.

## What was not run

- **The self-test in transistors.** The macro, power and powerdown benches run the whole macro with the
  routed logic idle (TEST and SHIFT low, REF running); no transistor run counts a window: one window is
  10.24 us, and a nanosecond of the whole macro costs about 10 s of CPU, so a window would take about 28
  CPU-hours. The count is checked on the model with the logic's RTL (row selftest_count), the logic in
  Icarus (rows logic_bench, logic_reset) and its timing on the routed design (slack_setup, slack_hold).
- **The top's extraction.** Every analog block is drawn and extracted (from 996f092 on), but the top
  that joins them is not drawn: the nets between the blocks carry estimated wire loads; the logic is its
  routed netlist of kit cells with each net's routed capacitance, its cells' own parasitics as the kit's
  SPICE gives them.
- **The header's drop in the logic's timing.** The flow times the logic at the Liberty supplies (1.08 V
  slow, 1.32 V fast); VDDL runs about 2 % under VDD on average and dips by up to 7.6 % at the DIV8
  domain's edges (table above), which that timing leaves out. DIV8 runs at 136 MHz at ss and 329 MHz at
  ff_cold against the 400 MHz timed.
- **Noise.** No periodic noise analysis; the ring's own device noise is not in the estimate above.
- **Mismatch** is run in CI at tt (rows band_carry_mismatch and duty_mid_mismatch, 20 samples each) and,
  for the duty's ends at 500 MHz, at ss_hot (VDT = VDD, row duty_high_mismatch) and ff_cold (VDT = 0, row
  duty_low_mismatch), 10 samples each (bench dutymm); outside CI the same bench ran at ff_hot and tt (10
  samples each, `signoff/pending`). Every other row is judged at the corners alone.
- **Crossings** of the corners (fast process at 1.08 V, passives at their opposite corner): the analog
  part's benches ran there before the logic joined the top, and the whole macro's macro and powerdown
  benches since (`doc/crossings.md`: the logic wakes and the macro divides by 8 at each; VDDL dips by
  8.4 % at fast process, 85 C, 1.08 V).
- **The VCT curve in transistors** was swept at tt only (`make sweep-vct`, `doc/sweeps.md`, extracted
  core); the curve above at the five corners is the model's. At tt the model's line lies within 2.3 %
  of that sweep's ten points (0.5 V the worst: 235.9 against 241.5 MHz), points that the model was not
  fitted to but for 0.3, 0.6, 0.9 and 1.2 V.
- **The model's gaps**: the duty's change with frequency, the last creep of the band current after a wake,
  the bands under 0111 (extrapolated), a stopping current of its own (`signoff/pending`).

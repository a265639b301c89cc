# Capravo

Capravo is a wide-range three-stage ring VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V nominal,
1.08 to 1.32 V, -40 to 85 C). Each of the ring's three current-starved inverters is followed by a
transmission gate used as a voltage-controlled resistor (NMOS gate on VCT, PMOS gate on its complement
VCTB); a 4-bit binary-weighted current array starves the ring (band B[3:0]); a duty stage moves the
output duty with VDT; a buffer drives 50 fF on OUT; a divide-by-8 TSPC prescaler gives DIV8. EN gates
everything: in sleep the macro draws leakage only, from VDD and from the IBIAS pin, and holds VCTB on a MIM
so that after a short sleep (1 us in the wake rows) a lane wakes at its own VCT. Capravo clocks a
multi-rate link chip whose lanes change rate and sleep between bursts. A frequency self-test in logic
counts DIV8 over 1024 cycles of a 100 MHz reference, compares the count with two limits and shifts it
out, so that a production tester needs no counter; it runs on its own supply, cut in sleep. The behavioural model is real-number SystemVerilog in `model/`,
fitted at each corner to the transistors. The datasheet, with the tester procedure, is
`doc/datasheet.md`.

Every analog block (the core with the ring, transmission gates, band array, reference diode and duty
stage; the bias block; the output buffer; the prescaler; the logic's power switch) is drawn by a short
klayout.db script of its own, and every bench of the macro simulates them extracted; the self-test logic
goes through the kit's stock OpenROAD flow, and its routed netlist, with each net's routed capacitance, is
simulated as kit cells. The top, which places the blocks and the routed logic and joins them, is not
drawn yet (`signoff/pending`, `whole_macro_layout`): the nets between the blocks carry estimated wire
loads in `benches/wires.inc`.

```
               EN VCT              IBIAS(20u in) B[3:0]      VDT
                |  |                  |           |           |
  +-------------v--v---+  VBN     +---v-----------v-----------v---------------------+
  | bias                |<--------| core (drawn)                                    |
  |  VCT -> VCTB, with  |  VCTB   |  IBIAS diode, gated by EN, in the band row      |
  |  a VBN floor        |-------->|  band array (units switched by B_i.EN) -> PMOS  |
  |  (held in sleep)    |         |  sum diode -> top starvers; mirror leg -> NMOS   |
  +---------------------+   EN -->|  diode -> bottom starvers                       |
                                  |  3 x [starved INV -> TG(VCT, VCTB)], held in     |
                                  |  sleep; duty stage (VDT) -> DCK -----------------+--> outbuf --> OUT (50 fF)
                                  |  PCK chain from a starved-inverter output -PCK---+--> prescaler (TSPC /8) --> DIV8
                                  +-------------------------------------------------+                      |
   EN --> logicsw: PMOS header VDD -> VDDL (off in sleep), ENL once VDDL is up                                 |
   REF(100 MHz) RST_N TEST SHIFT LIM_LO[11:0] LIM_HI[11:0] --> selftest (on VDDL, EN = ENL) <--------------------+
                                                              --> DONE PASS SDO
```

## Specification

Every figure is the worst over the corners that the row names, from the CI run of `.ci/run` on a clean
clone of commit 348085d on 2026-12-27 (`build/signoff/NAME/report.json` and `spec/values.csv` of each
configuration in that run). "Extracted" means every analog block drawn and extracted by signoff (Magic,
capacitance; the core's MOS fingers merged by `layout/merge.py`), the nets between the blocks with the
estimated wire loads of `benches/wires.inc`, since the top is not drawn yet (signoff's table says "on the
schematic" for a configuration of kind models, whose cells are not all drawn: the routed logic and the
kit's gates in the benches); "whole macro" adds the routed self-test logic as kit cells with its routed
net capacitance. The corners are the locked five: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold
(ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C), ff_cold (ff, 1.32 V, -40 C). The verdicts of that run:
**SIGNOFF OPEN** for `capravo.toml` (the one failing item, startup_300m, stands in `signoff/pending`) and
**SIGNOFF PASS** for `core.toml`, `bias.toml`, `outbuf.toml`, `prescaler.toml` and `logicsw.toml`; nothing
is signed off as a whole macro yet. The datasheet (`doc/datasheet.md`) gives minimum, typical and maximum
of each.

| Row | Limit | Worst value | At | Source | Bench |
|---|---|---|---|---|---|
| function_tt: f(OUT) / f(DIV8), whole macro, VCT = VDD | 7.99 to 8.01 | 8 | tt | extracted, whole macro | macro |
| function: the same, every corner | 7.99 to 8.01 | 8 | all five | extracted, whole macro | macro |
| fmax, VCT = VDD | >= 1.0 GHz | 1.081 GHz (2.596 at ff_cold) | ss_hot | extracted | tune |
| tuning_ratio fmax / fmin, VCT 0.3 V to VDD | >= 8 | 23.0 | ff_hot | extracted | tune |
| duty_low, VDT 0 to VDD at 500 MHz | <= 35 % | 28.9 % (23.8 to 28.9) | tt | extracted | duty |
| duty_high, the same | >= 65 % | 66.9 % (66.9 to 76.2) | ff_hot | extracted | duty |
| startup, EN to a period within 1 %, VCT = VDD | <= 30 ns | 19.4 ns | ff_cold | extracted | startup |
| powerdown_current, VDD plus IBIAS pin, EN low, REF running | <= 2 uA | 0.399 uA | ff_hot | extracted, whole macro | powerdown |
| power at 1 GHz, 50 fF, test mode idle, REF running | <= 1.0 mW | 0.845 mW | tt | extracted, whole macro | power |
| prescale_100m, clocked by the core's own PCK | 7.99 to 8.01 | 8 | all five | extracted | prescale |
| selftest_count: \|count - f/8 x 10.24 us\|, the model with rtl/selftest.sv in Icarus, VCT = VDD and 0.3 V, top band | <= 1 count | 0.939 (0.345 to 0.939) | tt | model (its time scale from the extracted core) | selftest |
| model_agreement: worst \|f_model / f_transistor - 1\| at three check points of a seven-point VCT grid, top band | <= 5 % | 4.39 % (0.39 to 4.39) | ss_cold | model against extracted | model |
| logic_bench: failures of the self-checking bench, 1081 checks | 0 | 0 | once | RTL as the flow builds it, Icarus | rtl |
| logic_reset: unknown outputs after reset, 13500 checks | 0 | 0 | once | RTL, Icarus | rtl |
| slack_setup, slack_hold: DIV8 at 400 MHz, REF at 100 MHz, slow and fast Liberty, 5 % derate | >= 0 ns | 0.339 ns, 0.064 ns | once | routed | flow |
| route_violations | 0 | 0 | once | routed | flow |
| duty_shift, 200 MHz to 1 GHz (stretch) | <= 5 points | 13.2 points, missed (0.04 to 13.2) | ss_cold | extracted | dutyshift |
| duty_mid_mismatch, 20 samples (stretch) | 44 to 56 % | 58.2 %, missed (54.4 to 58.2: 15 samples of 20 over 56 %) | tt | extracted | dutymid |

The project's own rows: one for each fault that a review found (`doc/design_review.rst`), and each drawn block's rows in its own configuration:

| Row | Limit | Worst value | At | Source | Bench |
|---|---|---|---|---|---|
| sleep_ibias_pin: IBIAS pin current with EN low | <= 0.2 uA | 0.108 uA | ff_hot | extracted, whole macro | powerdown |
| band_step_low: f(0111) / f(0000) | >= 1.1 | 1.517 | tt | extracted | bands |
| band_step_high: f(1111) / f(0111) | >= 1.1 | 1.114 | tt | extracted | bands |
| ring_duty: the ring's own duty, top band | 45 to 55 % | 51.2 % | tt | extracted | bands |
| pck_edge: PCK 20-80 % rise at 100 MHz | <= 80 ps | 46.9 ps | ss_hot | extracted | prescale |
| startup_1g: wake from a 1 us sleep at the VCT for 1 GHz | <= 30 ns | 23.3 ns | ff_hot | extracted | wake |
| startup_300m: the same at the VCT for 300 MHz | <= 30 ns | 34.5 ns, missed (pending; out of reach with the bench's reference, three attempts in `doc/attempts/`; 16.6 to 28.8 ns elsewhere) | ff_hot | extracted | wake |
| band_carry_mismatch: f(1000) / f(0111), 20 samples | >= 1.005 | 1.012 (1.012 to 1.032) | tt | extracted | carry |
| duty_high_mismatch: duty at VDT = VDD, 500 MHz, 10 samples (R20) | >= 65 % | 68.7 % (68.7 to 74.1) | ss_hot | extracted | dutymm |
| duty_low_mismatch: duty at VDT = 0, 500 MHz, 10 samples (R20) | <= 35 % | 31.8 % (21.5 to 31.8) | ff_cold | extracted | dutymm |
| duty_ends_full_swing: ring periods, of 16 at VDT = 0 and at VDD with the ring at the VCT for 1 GHz and at VCT = VDD, in which OUT gives no period of its own swinging 0.9 VDD | 0 | 0 | all five | extracted | dutyends |
| ring_fmax (core.toml): the drawn core alone, VCT = VDD | >= 1.05 GHz | 1.082 GHz | ss_hot | extracted | core_ring |
| vctb_top (bias.toml): VCTB at VCT = VDD, the bias block alone | <= 0.35 V | 0.328 V (0.085 at ss_cold) | ff_hot | extracted | bias_vctb |
| vctb_floor (bias.toml): VDD - VCTB at VCT = 0.3 V | 0.3 to 0.6 V | 0.420 to 0.508 V | all five | extracted | bias_vctb |
| out_duty_shift (outbuf.toml): OUT's duty less DCK's at 1 GHz, the buffer alone | -1 to 0 points | -0.56 to -0.23 | all five | extracted | outbuf_edge |
| out_edge (outbuf.toml): OUT's 20-80 % rise into 50 fF at 1 GHz | <= 120 ps | 54.5 ps | ss_hot | extracted | outbuf_edge |
| div_ratio (prescaler.toml): the prescaler alone, 20 % above the corner's fmax | 7.99 to 8.01 | 8 | all five | extracted | prescaler_div |
| vddl_drop (logicsw.toml): VDDL's lowest below VDD under a DIV8-like load | <= 10 % | 4.01 % | ff_hot | extracted | logicsw_wake |

The planted faults were caught in the same run: `tg_pmos_gate_on_vct` by the row tuning_ratio,
`band_half_b3_on_b2` by band_step_high, `window_1023` by logic_bench, and `array_unit_open` (core.toml) by
lvs. Budgets of the plan that are missed (the ring nodes' wiring, the duty budgets of 30 % at ff_cold and
70 % at ss_hot over mismatch, the band range) are in `doc/design-notes.md` with their figures.

## Sign-off

`signoff` is a tool that the project needs: it is installed on the machine, and the project writes no
part of the checks that it makes. `make test` builds the core's layout and extraction, runs the unit
tests and the project's own rule check of the drawn core, prints `signoff/pending`, then runs
`signoff run` whole on each configuration in `signoff/`, side by side, each into its own log that is
printed whole when it ends: `capravo.toml` (kind models, every locked row on the macro's benches), and
one configuration of kind analog for each drawn block, `core.toml`, `bias.toml`, `outbuf.toml`,
`prescaler.toml` and `logicsw.toml` (the block's DRC, LVS, extraction and its own rows on the block
alone). The last
line of each run is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, and SIGNOFF FAIL fails CI.

```
python3 -m pip install pytest==9.2.0     # set-up: the one package that the project's tests import
make sim                                 # the main job: builds, then the whole macro at tt
make test                                # build, unit tests, rule check, the pending list, signoff run
```

`bash .ci/run` does both (and installs `make` and `patch` from Debian where they are missing); it needs
the machine's own `signoff`, `ngspice`, Icarus (`iverilog`, `vvp`), Yosys and OpenROAD with the stock
flow under `$FLOW_HOME`, KLayout with `$PYTHON_EXE` (the Python with the klayout module) and the kit under
`$PDK_ROOT`. `make sim` builds what it simulates (the core's layout and extraction, the routed logic) and runs the
whole macro at the typical corner.

CI time and cost. `.ci/run` on a clean clone of commit 348085d, beside `../shared`, with an empty HOME and
nothing else running, took 1097 s (18 min 17 s) of wall time on 8 cores and 6981 CPU-s (user and system
time of its process tree from `/usr/bin/time`; `times` at its end gives the same, 115 min 4 s user and
77 s system); the reference job (`../shared/refjob/run`), run alone right after it in the same session,
took 55.2 CPU-s: CI cost **126 reference jobs**, against the 150 aimed at, and 18.3 minutes against 30.
The run of f9aba78, before the duty stage and the buffer changed and the bench dutyends joined, took
1013 s and 6224 CPU-s (103 reference jobs, its reference job 60.6 CPU-s); the run of 2930064, before the
cuts, cost 252 reference jobs and 48.3 minutes. The cuts and their runs are in `doc/design-notes.md`
("CI's cost"): the frequency decks integrate by the trapezoidal rule at twice the step that Gear's second
order needs for the same figure, and the rows over mismatch take one run a sample at the corner's VCT.
Simulation time of each bench in the run of 348085d, summed over its corners and samples from the file
times of its run folders: macro 1275 s, wake 931 s, model 685 s, carry 625 s, tune 505 s, dutymm 483 s,
prescale 316 s, startup 243 s, dutyends 240 s, power 238 s, powerdown 224 s, dutymid 212 s, duty 186 s,
dutyshift 145 s, bands 62 s, selftest 59 s. On a 2-core machine the run would take about 60 minutes (an
estimate from the CPU time, not run), within CI's 120.

The README's commands in a fresh clone (`git clone` of commit 348085d into a new folder beside `../shared`, after the CI run above, nothing else running): the set-up line (pytest already installed) and `make sim`, which first draws and extracts the blocks and runs the stock flow on the logic, took 258 s of wall time together, and `make sim` printed `macro tt: div_ratio=8, f_out_ghz=1.7476, f_div8_mhz=219.11, idd_ma=1.1611, enl_rise_ns=3.6115, vddl_min_v=1.1238` (every analog block extracted, whole macro); `make test` is the CI run above.

## Pins

| Pin | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| EN | in | high runs the macro; low: no static current from VDD or through IBIAS, ring held, VCTB held, OUT and DIV8 at 0 |
| IBIAS | in | 20 uA reference sunk into the macro from a source on its own supply; the macro opens this path while EN is low, so each macro needs its own reference branch. At wake the pin returns from the reference's supply, and the reference's own recovery sets the wake time at mid VCT: the bench's plain PMOS mirror (16u/4u) runs 18 % high 10 ns after wake (bench wake at ff_hot, extracted core, CI run of c440c0b; `doc/attempts/startup_300m-3.md`) |
| VCT | in | tuning, 0 to VDD; f rises with VCT; 0.3 V to VDD is the specified range |
| VDT | in | duty, 0 to VDD; the duty rises with VDT; OUT toggles rail to rail at VDT = 0 and VDD from 500 MHz to the ring's fmax at every corner (rows duty_low, duty_high, duty_ends_full_swing) |
| B3, B2, B1, B0 | in | band, binary-weighted, static; 1111 is the top band |
| OUT | out | clock into 50 fF |
| DIV8 | out | OUT / 8 from the TSPC prescaler (the self-test counter's clock) |
| REF | in | self-test reference, 100 MHz, may run through sleep: one gate with EN is its only load |
| RST_N | in | self-test reset, low; asynchronous, released through two flip-flops in each clock domain |
| TEST, SHIFT | in | on REF: TEST high starts one count window; SHIFT high shifts the count out on SDO |
| LIM_LO[11:0], LIM_HI[11:0] | in | pass limits, inclusive, on REF |
| DONE, PASS, SDO | out | window finished; LIM_LO <= count <= LIM_HI with no error; the count, MSB first |

The tester procedure, the timing of these pins and how to set the limits are in `doc/datasheet.md`.

## Cells

Hand-written SPICE in `spice/`, one block a file, the reason for each size beside its device.

| Cell | File | Function |
|---|---|---|
| capravo | spice/capravo.sp | the top: wires the blocks only, as its LVS schematic; the estimated loads of the nets between them are the benches' (`benches/wires.inc`) |
| bias | spice/bias.sp; drawn by layout/bias.py | VCTB from an NMOS V-to-I on VCT (with a floor mirrored from the core's VBN) into a PMOS diode over an NMOS diode bridged by a kit resistor, both ends cut by EN, a MIM holding VCTB through sleep |
| core | spice/core.sp, spice/duty.sp; drawn by layout/core.py | the IBIAS diode (eight unit fingers, its path opened by EN low) giving VBN, and the band array (base unit plus 1, 2, 4, 8 equal units), in one row, common centroid with dummies; sum diode and mirror leg biasing the top and bottom starvers; three starved inverters, each followed by a TG with a floor pair beside it; MIM reservoirs on the starver drains; sleep holds; PCK chain; the duty stage (`duty`) |
| outbuf | spice/outbuf.sp; drawn by layout/outbuf.py | NAND with EN, then three inverters tapered about 3x into 50 fF; OUT is never clamped |
| prescaler | spice/prescaler.sp; drawn by layout/prescaler.py | NAND with EN on PCK, three TSPC divide-by-2 stages in ripple, output inverter; EN low resets every stage |
| logicsw | spice/logicsw.sp; drawn by layout/logicsw.py | the logic's power switch: a PMOS header from VDD to VDDL, off in sleep, VDDL pulled to VSS in sleep, a 2.6 pF MIM on VDDL; ENL, the logic's EN, rises only once VDDL is up |
| selftest | rtl/selftest.sv through flow/ (generated build/flow/selftest.sp with each net's routed capacitance, and selftest_lvs.sp, cells only, for the top's LVS) | the frequency self-test: 32 flip-flops, REF through one gate with EN and one clock gate, a 12-bit counter of DIV8 over 1024 REF cycles with the window synchronised into the DIV8 domain, four-phase req/ack, time-out, limits, serial out |

## Layout

`layout/draw.py` holds the drawing helpers that the block scripts share (rectangles, wires, vias, pins,
device placement, the write of a block's GDS with every cell named after its block, R22).
`layout/core.py` (klayout.db, the kit's SG13_dev PCells, one at a time) draws the core into
`build/layout/core.gds`, 100.8 x 52.9 um (5330 um2): the three ring stages in a row, each with its
inverter, TG, floor pair, holds and taps beside one another; the starvers in rows of 16 fingers above
and below with their MIM reservoirs stacked over them; A on Metal2, T on Metal4, the return T2 across on
Metal5; the band array and the IBIAS diode's eight fingers as one common-centroid row of 26 slots at
3.3 um with a dummy at each end, the diode's EN switch and the VBN pull-down beside the bias devices
above it (the switch's PMOS in their P row); the duty stage beside T1 in stage 1: its signal
inverter and the copy side by side in one orientation, single fingers, then the two pairs of the
restoring inverter, X's pull-down and MNL, X on its own Metal2 line; the VCT follower in the N row under
the T hold, its rhigh under the duty stage beside the bottom starvers; the divider's straight rhigh
resistors and the VDTS MIM in the periphery; ties within reach of every N+ area. `signoff/core.toml`
holds it to the kit's DRC deck and to LVS against `spice/core.sp` and `spice/duty.sp`, and
`layout/rules.py` measures LU.b and the wide-metal spacing rules on it (`make rules`, in CI).

`layout/prescaler.py` draws the prescaler into `build/layout/prescaler.gds`, 38.5 x 11.2 um (432 um2,
`doc/prescaler-layout.png`, `make plot`): a P row over an N row around eight Metal2 tracks, the clock NAND
and the CK1 driver at PCK's entry on the left, stage 1 beside them, stages 2 and 3, and the output
inverter at the right end with DIV8 on a short strap to its pin; ties on both rails every 4 um.
`signoff/prescaler.toml` holds it to the kit's DRC deck, to LVS against `spice/prescaler.sp` and to one
row on the extracted block (div_ratio), and `make rules` measures it too.

The ring's A and T nets carry 7.3 to 11.6 fF of extracted wiring each (T1 9.3 fF with the duty stage on
it), over the plan's 3 fF a node: the devices' own metal is already 3 to 3.5 fF. The drawn core runs at 0.81 of the wire-load-free schematic's
frequency (bench core_ring at ss_cold, layout run recorded in doc/design-notes.md).

The macro's benches simulate signoff's own extraction of the core (Magic, capacitance only) with one
change made by `layout/merge.py`: Magic writes each finger as its own device, and the identical parallel
fingers are written once with m= their count, which leaves each finger the device that Magic wrote
(the tune bench gave the same figures to four digits in 120 s against 316 s). signoff checks that this
netlist is an extraction of the core's schematic before each run.

![The drawn core](doc/core-layout.png)

`layout/bias.py` draws the bias block into `build/layout/bias.gds`, 28.9 x 16.0 um (463 um2): an NMOS
row over a VSS rail of p-ties and a mirrored PMOS row under a VDD rail of n-ties in one well, nets on
Metal2 tracks between them; the EN inverter, the two EN switches, the floor and the V-to-I side by side,
then the diode pair, NMOS under PMOS, drain over drain on one Metal3 line; the rhigh upright beside the
pair and the VCTB MIM beside it (bottom plate VCTB, top plate VDD through a TopMetal1 arm).
`signoff/bias.toml` holds it to DRC, LVS against `spice/bias.sp` and its own rows (bench bias_vctb), and
`make rules` measures it too. The macro's benches simulate signoff's extraction of it (no fingers to
merge: every device is one finger).

![The drawn bias block](doc/bias-layout.png)

`layout/outbuf.py` draws the output buffer into `build/layout/outbuf.gds`, 15.04 x 8.43 um (127 um2):
one row, the NAND at the left, then the three inverters, each stage in its own column, NB, N1 and N2 on
their own Metal2 tracks, the last inverter's drains onto OUT's 1 um Metal2 strap at the right edge, DCK
and EN on Metal3 from the left edge, ties every 4 um on both rails. The first inverter's P (1.18u) leans
OUT's duty low by 0.2 to 0.6 points on purpose (`spice/outbuf.sp`, design notes).
`layout/logicsw.py` draws the logic's switch into `build/layout/logicsw.gds`, 67.3 x 45.2 um (3041 um2):
one row of gates with the header's eight fingers in the P row, the 42 x 42 um MIM on VDDL beside it, VDDL
on a 2.2 um TopMetal1 strap from the block's left edge (toward the logic's power ring) to the MIM's top
plate. `signoff/outbuf.toml` and `signoff/logicsw.toml` hold them to DRC, LVS and their own rows, and
`make rules` measures both.

![The drawn output buffer](doc/outbuf-layout.png)

![The drawn switch of the logic's supply](doc/logicsw-layout.png)

`layout/lef.py` writes each drawn block's abstract view, `build/layout/BLOCK.lef` (`make layout`, after the
block's GDS): MACRO of CLASS BLOCK, SIZE the top cell's bounding box, the geometry in the GDS's own
coordinates with ORIGIN the lower-left corner's offset (FOREIGN at 0 0); a PIN for each port of the
block's subcircuit, in its order, on the pin-purpose box under the port's label, with DIRECTION and USE
from the script's table (bias lines ANALOG, clocks CLOCK, VDDL an OUTPUT of USE POWER); OBS on every
metal that the block uses, the metal as drawn less the pin boxes. Each block's configuration names its
LEF (`lef`), and signoff's lef check holds it to the layout: size, each pin on its own net's metal, all
metal under a PIN or OBS. `tests/test_lef.py` tests the script on a two-pin block that it draws.

## Benches

Plain ngspice decks in `benches/`. Most include `surround.inc`, the analog part alone: every input
through 1 kOhm, EN and VDT and the band bits with 100 ps edges, IBIAS from a PMOS mirror on its own
supply, 50 fF on OUT, DIV8 into a kit gate input. macro, power and powerdown include `whole.inc`, the
whole macro with the routed logic and its switch: REF at 100 MHz with 100 ps edges, running through sleep,
RST_N high, TEST and SHIFT low (test mode idle), the limits tied, each through 1 kOhm; DONE, PASS and SDO
into kit gates. `spice/capravo.sp` wires the blocks only (it is the top's LVS schematic); the
estimated loads of the nets between the blocks are in `benches/wires.inc` (`capravo_wires`: VBN, VCTB,
DCK, PCK, IBIAS; `capravo_logic_wires`: DIV8), which every deck that includes the top instantiates on the
nets inside its instance by ngspice's flattened names (`xdut.vbn`, or `xdut.xana.vbn` in the whole
macro); core_ring instantiates it on its own top-level nets. The routed logic makes a nanosecond of the
whole macro cost about 15 times the analog part's, so these three are sized to what they measure (doc/design-notes.md). `capravo/bench.py` runs them at each corner for signoff: it sizes runs by counted
periods, ends a stopped ring's run at its first empty window, and searches VCT for a frequency on log f
in at most four runs, starting from the VCT recorded for that corner. The decks that read a frequency or
a duty integrate by the trapezoidal rule at twice the step that Gear's second order needs for the same
figure; prescale, model, startup and wake keep Gear (doc/design-notes.md, "CI's cost"), and a trapezoidal
run that stops on "timestep too small" is made again under Gear at half the step. `capravo/measure.py` measures
period, duty and settling from the runs' `wrdata` files; `tests/` tests both on synthetic waveforms.

| Bench | What it runs | Prints |
|---|---|---|
| macro | whole macro with the logic idle, from EN rising, top band, VCT = VDD; the OUT edges in the three DIV8 periods after the first; fails unless the logic is awake over them (its EN, ENL, high) | div_ratio, f_out_ghz, f_div8_mhz, idd_ma, enl_rise_ns, vddl_min_v |
| tune | top band at VCT = VDD, and at VCT = 0.3 V until its periods have settled | fmax_ghz, fmin_mhz, ratio, VCTB ripple |
| duty | one run from EN: VDT at VDD/2, whose last ten periods before the first step are the search's window for 500 MHz at the seed VCT, then 0, 1/4, 3/4 and 1 of VDD; a missed or unsettled window goes on to the search; no value if any level sticks | low_pct, high_pct, each level's duty |
| startup | from a settled sleep (the operating point with EN low), EN rises, VCT = VDD; settling against the period 100 ns on | settle_ns |
| wake | at the VCT for 1 GHz and for 300 MHz (searched; the wake run at the seed is the search's first run): the ring runs, sleeps 1 us (steps of up to 1 ns), wakes; settling against the period 100 ns on at 1 GHz and 300 ns on at 300 MHz | settle_1g_ns, settle_300m_ns, vctb_droop_*_mv, ibias_excess_*_pct (the IBIAS pin current 10 ns after wake over its settled value) |
| powerdown | whole macro, REF running: ring running, EN falls mid-cycle, VCT = VDD, VDT = VDD/2, B = 1111; current averaged 0.5 to 0.6 us after (settled: design notes) | idd_ua (VDD plus IBIAS pin), iibias_ua |
| power | VCT searched for 1 GHz (within 1 %) on the analog part; then the whole macro at that VCT, logic idle, REF running: VDD and IBIAS pin power over 16 whole periods from 25 ns | p_mw |
| prescale | band and VCT set for 100 MHz (the divide run at band 0000 and the seed VCT is the search's first run); the prescaler clocked by the core's own PCK | ratio_100m, pck_rise_ps |
| bands | f at bands 0000, 0111, 1111, VCT = VDD; the ring's own duty | step_low, step_high, ring_duty_pct |
| carry | band 0111 then 1000 in one run, VCT = VDD, 20 mismatch samples at tt | carry_step |
| dutyshift, dutymid | stretch rows: duty at VDD/2 at 200 MHz and 1 GHz (each searched); at the corner's VCT for 500 MHz over 20 mismatch samples, one run each | shift_pts, duty_pct |
| dutyends | VDT at 0 from EN, then at VDD, one run at the VCT for 1 GHz (the seed, searched where the ring runs over 3 % off) and one at VCT = VDD; OUT read against the ring's PCK over 16 ring periods a level | missed (ring periods without a full OUT period of at least 0.9 VDD), each case's duty |
| dutymm | rows over mismatch (10 samples at ss_hot and at ff_cold): one run a sample at the corner's VCT for 500 MHz (`VCT_500M`, the seeds that the duty bench confirms), VDT at 0 from EN, then at VDD; the sample's own frequency printed, one over 10 % off 500 MHz fails | low_pct (VDT = 0), high_pct (VDT = VDD), f_mhz, runs |
| bias_vctb (bias.toml) | the drawn bias block alone: EN and VCT through 1 kOhm, VBN from an NMOS diode of the reference's size fed {ibias} by the bench mirror, VCTB loaded by the three TG PMOS gates; VCT at VDD, then falling to 0.3 V, VCTB read 600 ns on | vctb_top_v, floor_drop_v |
| core_ring (core.toml) | the drawn core alone with the bias, buffer and prescaler schematics, VCT = VDD | fmax_ghz |
| outbuf_edge (outbuf.toml) | the drawn buffer alone at 1 GHz: DCK from two kit inv_1 behind 1 kOhm (50 % duty, 50 ps edges) with 2 fF of wire, OUT into 50 fF | duty_shift_pts (OUT's duty less DCK's), out_rise_ps, out_fall_ps |
| logicsw_wake (logicsw.toml) | the drawn switch alone: EN through 1 kOhm rises from sleep; VDDL carries the logic's 2.9 pF and, from 20 ns, a kit inv_4 on VDDL switching 0.4 pF at 125 MHz (the DIV8 domain's edge charge) | vddl_drop_pct, enl_delay_ns |
| prescaler_div (prescaler.toml) | the drawn prescaler alone, extracted, PCK through 1 kOhm and two kit inv_1 at the corner's fclk (20 % above the ring's fmax of the corner), DIV8 into one kit gate input; rising PCK edges counted over four DIV8 periods | ratio, count, pck_rise_ps |
| rtl | `make rtl`: the self-checking bench of rtl/selftest.sv around the model in Icarus (tb/selftest_tb.sv), and the reset test (tb/selftest_reset_tb.sv) | failures, reset_unknowns |
| flow | reads the run of the stock OpenROAD flow that `make build` made (flow/run.py); fails if rtl/ or flow/ changed since | setup_slack_ns, hold_slack_ns, violations |
| bands16, vctcurve | sweeps outside CI: `make sweep-bands`, `make sweep-vct` | f at each band; f against VCT |
| sharedref | outside CI, `make sweep-sharedref` (R15): two macros on one mirror bank, A sleeps 200 ns and wakes while B runs near 1 GHz | b_period_sleep_pct, b_period_wake_pct, b_period_end_pct |
| noise | outside CI, `make noise`: .noise of VBN and VCTB at the DC point, and each line's df/dV from the ring with a small current drawn from it | k_*_mhz_per_mv, vn_*_nv, pn_bias_*_dbc |
| logicidle | outside CI: the routed logic alone, idle with REF running, then asleep (flow/idle.py) | idle and sleep current |
| crossings | outside CI: `make crossings`, each block's shortest bench at ff 1.08 V 85 C, ss with bcs passives, ff with wcs passives (doc/crossings.md) | as the benches |
| model | one run (`benches/model.sp`): EN rises at VCT = 0.3 V, top band, from the operating point with EN low; VCT steps up a grid of seven points to VDD, with one more level half a grid step above 0.3 V; at the inner point nearest 500 MHz VDT steps to 0 and VDD; at VDD the ring sleeps 30 ns and wakes, then the band steps to 0111. The model is fitted (four grid points and the extra level, the band step, three duty levels, two start-ups), `capravo_params.svh` written in the run folder, and the model run in Icarus at the three other grid points | freq_err_pct, each point's f and VCTB, the fitted parameters |
| selftest | one short run at VCT = VDD, top band (20 to 30 ns after EN) for the corner's fmax, which scales the typical parameter set's C_T; then the model with rtl/selftest.sv in Icarus, one window at VCT = VDD and one at 0.3 V, the count read on SDO | count_err, each window's count and expected count |

## Why the sizes are what they are

Every size has its reason beside its device in `spice/`; these set the macro's figures.

- **Reference and band current.** The 20 uA of IBIAS flows into an NMOS diode of eight fingers equal to
  one band-array unit (1u/0.5u), drawn among the units in the band row (common centroid), so a unit
  copies IBIAS/8 = 2.5 uA and the band current is
  2.5 uA x (1 + B). The diode's gate-drain tie is a switch with no DC current, so EN low opens the
  reference's path: in sleep no current flows through IBIAS, and the power-down figure counts that pin.
- **Starvers.** The summed band current sets a PMOS diode; a 1:1 mirror leg into an NMOS diode biases the
  bottom starvers at the same ratio, so rising and falling edges are starved alike and the ring's own
  duty sits near 50 %. The starvers copy the diodes 16 times (top 64u, bottom 32u, L 0.26u): at the fast
  corners the ring is starving-limited and this ratio keeps fmax at ff_cold under the 3.0 GHz that the
  self-test counter's clock allows; at ss, 1.08 V, the starvers sit in triode and the inverters (6u/3u)
  and transmission gates set fmax. A 75 fF MIM on each starver drain keeps the stage's gain above one at
  band 0000 on the fast corners; it also compresses the bands, which stays open in `signoff/pending`.
- **Transmission gates and floor.** The TGs (2.2u/4.4u at minimum L) are at the fmax optimum beside
  their own junctions. A floor pair beside each TG, minimum-width copies of the starvers, carries a fixed
  share of the starving current, so fmin at VCT = 0.3 V tracks fmax across corners.
- **VCTB.** An NMOS V-to-I on VCT (W/L 1/4, with a 0.4 uA VBN-mirrored floor) feeds a PMOS diode over an
  NMOS diode (4u/1u each) whose NMOS is bridged by 38 kOhm of rhigh. Across the middle of VCT the
  resistor carries the current and VCTB stays near VDD - VCT, so the TG's halves stay balanced at
  500 MHz, where the duty stage reads the TG node; at VCT = VDD both diodes conduct and VCTB falls to
  0.08 V at ss_cold, so the TG's PMOS conducts fully where fmax is set. EN switches at both ends of the
  generator cut it in sleep and the 0.18 pF MIM holds VCTB, so a lane wakes at its own VCT after a sleep
  of about 1 us (the wake rows); over longer sleeps leakage pulls VCTB toward VDD, and the wake slews it
  back.
- **Duty stage.** An inverter on the TG node T1 (0.6u/1.2u) is joined at its output X to a copy whose
  gates take VDTS = 0.75 VDT + 0.12 VDD, from a kit rhigh divider; a restoring inverter (two 0.45u/0.9u
  pairs) gives DCK. The TG node's RC edges scale with the period and keep their shape as the frequency
  rises, which turns the trip point's shift into a duty shift. The copy's PMOS matches the signal's; its
  NMOS (0.45u) pulls down through MNL (5.81u/0.26u), a mirror of the starvers' NMOS diode, which caps it
  near 2.9 times the band current at every corner: at VDT = VDD the signal PMOS must outrun the copy
  before X rises, which it does late at ss_hot (so the duty's top rises there) and still does at
  ff_cold, where T1 falls only to about 0.24 V. At the ends of VDT, X swings as far as the signal pair
  outruns the copy, so the pair's and the restoring inverter's strength set the shortest pulse that
  reaches OUT; toward VCT = VDD, where T1 dwells only about 100 ps near its rails at the fast corners, an
  NMOS follower with its gate on VCT lifts VDTS's bottom by about 0.1 VDD (off at every corner's VCT for
  500 MHz), so OUT keeps a full-swing clock at VDT = 0 and VDD up to fmax (row duty_ends_full_swing).
- **Output buffer.** A NAND with EN (DCK devices 0.64u N / 0.86u P), then three inverters tapered about
  3x (0.6u/1.18u, 1.8u/3.6u, 5u/10u) into 50 fF: one inverter of 2.4u/4.8u, about fanout 5, lost the duty
  stage's narrow pulses. The first inverter's P sets the duty that the buffer takes off, 0.2 to 0.6
  points.
- **Prescaler.** PCK enters a NAND with EN (1.4u N / 1.6u P, trip point lowered so that slow PCK edges
  still give CK1 a full high phase) and a 1.2u/2.4u inverter; the first TSPC stage is 1.5 times the
  size of the other two.

## Model

`model/capravo.sv` (Icarus 13, `iverilog -g2012`, `timescale 1ps/1fs`) holds `capravo_vco`, the analog
macro's behaviour, and `capravo`, the macro's pins with `selftest` (rtl/selftest.sv) under them. Its
laws, with N = 3 stages, the band current I = IBIAS / 8 (1 + B) and UT = kT/q:

    1 / G_M = 1 / (GI I) + RS                          stage conductance: starving, in series with the stack
    G_TG = G0 ln(1 + exp((VCT - VT) / (2 NS UT)))      the TG: the EKV channel conductance, weak to strong inversion
    G_FL = GFI I                                       the floor pair, a share of the starving current
    f = G_M / (2 N C_T (1 + G_M / (G_TG + G_FL)))      the period is linear in R_TG = 1 / (G_TG + G_FL)
    duty = D0 + D1 v + D2 v^2, v = VDT / VDD           taken at DUTY_F
    t_start = SU_T0 + SU_K / f                         EN rising to a period within 1 % of the level's last
    EN low: OUT, DIV8 low, prescaler reset; IBIAS < IBIAS_STOP: the ring stops; DIV8 = OUT / 8

C_T is the extracted wiring of a stage's A and T nets (14.6 fF), so only the conductances over C_T are
fitted. The model bench fits them at each corner from its one transistor run: 1/G_M, G0, VT, NS and
G_FL at the top band from four grid points (0.3 V and 2/6, 4/6 and 6/6 of the way to VDD) and a fifth
frequency half a grid step above 0.3 V, where the TG turns on (four grid points can't pin its slope
factor: doc/design-notes.md); GI and RS from the band step at VDD; the duty law from VDT = 0, VDD/2 and
VDD at the inner grid point nearest 500 MHz; the start-up law from the start at 0.3 V and the wake at
VDD. The typical set, `model/capravo_params.svh`, is the tt fit (`make model-params`, on commit
091ffad): C_T = 14.6 fF, GI = 36.3 S/A, RS = 2.78 kOhm, G0 = 27.5 uS, VT = 0.507 V, NS = 1.12,
GFI = 0.119 S/A, duty 30.1 + 49.9 v - 5.5 v^2 % at 520 MHz, start-up 9.98 ns + 2.61 periods. At the three
check points (0.45, 0.75 and 1.05 V at tt) the model lies within 2.21 % of the transistors at tt, 0.32 %
at ss_hot, 4.41 % at ss_cold, 0.77 % at ff_hot and 3.78 % at ff_cold (CI run of f8d5875, extracted core;
the same figures as `signoff sim` on commit 73e4e4a; the worst at ss_cold, 0.43 V: 42.74 against
40.94 MHz). In that run the model bench took 115 to 132 s a corner and the self-test bench 15 to 18 s (file times
of their run folders), within the plan's 200 s a corner for both.

## Planted faults

Patches in `tests/faults/`, each a deliberate test bug that signoff applies to a copy of the project and
that must turn a passing item into a failing one:

- `tg_pmos_gate_on_vct.patch` (in `signoff/capravo.toml`): the transmission gates' PMOS gates on VCT
  instead of VCTB, in the schematic and the layout alike; the row tuning_ratio fails (the ring stops
  at VCT = VDD). Written by `make_tg_pmos_on_vct.sh`.
- `array_unit_open.patch` (in `signoff/core.toml`): one B3 unit of the drawn band array left off the
  sum node; lvs fails. Written by `make_array_unit_open.sh`.
- `band_half_b3_on_b2.patch` (in `signoff/capravo.toml`): the four B3 units right of the array's centre
  wired to B2's switch line, in the schematic and the layout alike, so LVS passes; band 0111 switches on
  12 units instead of 8, the band step that the model's band law is fitted from falls, and the row
  band_step_high fails: 1.040 against 1.1 at tt in `signoff run signoff/capravo.toml --only faults` on
  commit b94c521 (the patched copy built with `make build`; the run's clean baseline, which runs every
  row, was stopped), and DRC and LVS pass on a patched copy (`signoff run signoff/core.toml --only
  drc,lvs`, scratch run). Written by `make_band_half_b3_on_b2.sh`.
- `window_1023.patch` (in `signoff/capravo.toml`): the self-test's REF counter starts its window at 1
  instead of 0, so the window is 1023 REF cycles; the rtl bench's count check fails where one REF cycle
  is worth more than two counts (DIV8 over 200 MHz), and the row logic_bench fails. Written by
  `make_window_1023.sh`.

## Files

`spice/` blocks, `layout/` the blocks' layout scripts, the writer of their LEF (`lef.py`), the merge of
the core's extraction (`merge.py`), the rule check (`rules.py`) and the PNG writer (`plot.py`),
`benches/` decks (the nets' estimated loads between the blocks in `wires.inc`), `capravo/` bench driver and
measurements, `tests/` unit tests, their inputs (`tests/cases/`) and the planted faults, `signoff/` the
configurations (the locked limits and corners are byte-equal copies), `sweeps/` the crossings'
configuration, `doc/` the datasheet (`datasheet.md`) with its curves (written by `curves.py`, `make
curves`), design notes, the review table (`design_review.rst`), sweeps and crossings,
`model/` the real-number model (`capravo.sv`), its typical parameters (`capravo_params.svh`, written by
`make model-params`) and the model and self-test benches' Icarus tops, `rtl/selftest.sv` the self-test
logic, `tb/` its bench and reset test, `flow/` its run through the stock flow and the writer of its routed
netlist as SPICE, `Makefile`, `.ci/run`.

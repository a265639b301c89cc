# Capravo

Capravo is a wide-range three-stage ring VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V nominal,
1.08 to 1.32 V, -40 to 85 C). Each of the three current-starved inverters of the ring is followed by a
transmission gate used as a voltage-controlled resistor (NMOS gate on VCT, PMOS gate on its complement
VCTB), a 4-bit binary-weighted current array starves the ring (band B[3:0]), a duty stage moves the output
duty cycle with VDT, a buffer drives 50 fF on OUT, and a divide-by-8 TSPC prescaler gives DIV8. EN gates
everything: in sleep the macro draws leakage only, from VDD and from the IBIAS pin. A built-in frequency
self-test in logic (a counter of DIV8 over 1024 cycles of a 100 MHz reference) is part of the
specification and is not built yet. Capravo clocks a multi-rate link chip whose lanes change rate and
sleep between bursts.

This is the first cut: every analog block exists as transistors (schematic with estimated wire loads),
wired into the macro, with a bench for every transistor row of the specification. The core is not drawn
yet, and the model, the test logic and the datasheet come later; `signoff/pending` lists each of them.

```
 IBIAS(20u in) EN VCT                 B[3:0]         VDT
      |         |  |                    |             |
  +---v---------v--v---+  VBN     +-----v-------------v-----------------------------+
  | bias                |-------->| core                                            |
  |  IBIAS diode, gated |  VCTB   |  band array (units switched by B_i.EN) -> PMOS  |
  |  by EN; VCT -> VCTB |-------->|  sum diode -> top starvers; mirror leg -> NMOS   |
  |  (V-to-I, MIM cap)  |         |  diode -> bottom starvers                       |
  +---------------------+   EN -->|  3 x [starved INV -> TG(VCT, VCTB)], held in     |
                                  |  sleep; duty stage (VDT) -> DCK -----------------+--> outbuf --> OUT (50 fF)
                                  |  PCK chain from a starved-inverter output -PCK---+--> prescaler (TSPC /8) --> DIV8
                                  +-------------------------------------------------+
```

## Results

Every figure below is from the schematic (transistors with the kit's junction areas and estimated wire
loads; no layout is drawn yet), the worst over the corners that the row names, from the CI run of
`signoff run signoff/capravo.toml` on a clean clone on 2026-12-25 (build/signoff/capravo/report.json). The
corners are the locked five: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold (ss, 1.08 V, -40 C),
ff_hot (ff, 1.32 V, 85 C), ff_cold (ff, 1.32 V, -40 C). The verdict of that run: **SIGNOFF OPEN** (every
failing item stands in `signoff/pending`); nothing is signed off yet.

| Row | Limit | Worst value | At | Source | Bench |
|---|---|---|---|---|---|
| function_tt: f(OUT) / f(DIV8), whole macro | 7.99 to 8.01 | 8 | tt | schematic | macro |
| function: the same, every corner | 7.99 to 8.01 | 8 | all five | schematic | macro |
| fmax, VCT = VDD (the row asks for the extracted core) | >= 1.0 GHz | 1.140 GHz | ss_cold | schematic | tune |
| tuning_ratio fmax / fmin, VCT 0.3 V to VDD | >= 8 | 19.6 | ff_hot | schematic | tune |
| duty_low, VDT 0 to VDD at 500 MHz (extracted core asked) | <= 35 % | 29.9 % | ff_cold | schematic | duty |
| duty_high, the same | >= 65 % | 70.9 % | ss_cold | schematic | duty |
| startup, EN to a period within 1 % | <= 30 ns | 18.5 ns | ss_hot | schematic | startup |
| powerdown_current, VDD plus IBIAS pin, EN low | <= 2 uA | 0.290 uA | ff_hot | schematic, without the logic | powerdown |
| power at 1 GHz, 50 fF | <= 1.0 mW | 0.604 mW (at 977 MHz) | tt | schematic, without the logic | power |
| prescale_100m, clocked by the core's own PCK | 7.99 to 8.01 | 8 | all five | schematic | prescale |
| selftest_count | <= 1 count | not built | | | pending |
| model_agreement | <= 5 % | not built | | | pending |
| logic_bench, logic_reset | 0 | not built | | | pending |
| slack_setup, slack_hold, route_violations | >= 0 ns, 0 | not built | | | pending |
| duty_shift, 200 MHz to 1 GHz (stretch) | <= 5 points | 9.04 points, missed | ss_cold | schematic | dutyshift |
| duty_mid_mismatch, 20 samples (stretch) | 44 to 56 % | 56.48 %, missed (1 of 20) | tt | schematic | dutymid |

The project's own rows, one for each fault that a review of the plan found (docs/review.md):

| Row | Limit | Worst value | At | Source | Bench |
|---|---|---|---|---|---|
| sleep_ibias_pin: IBIAS pin current with EN low | <= 0.2 uA | 0.108 uA | ff_hot | schematic | powerdown |
| band_step_low: f(0111) / f(0000) | >= 1.1 | 1.468 | tt | schematic | bands |
| band_step_high: f(1111) / f(0111) | >= 1.1 | 1.115 | tt | schematic | bands |
| ring_duty: the ring's own duty, top band | 45 to 55 % | 51.2 % | tt | schematic | bands |
| pck_edge: PCK 20-80 % rise at 100 MHz | <= 80 ps | 40.8 ps | ss_hot | schematic | prescale |

The planted fault `tg_pmos_gate_on_vct` was caught by the row tuning_ratio at all five corners in the same
run. Sizing targets of the plan that are missed (fmax >= 1.32 GHz on the schematic at ss, and others) are
in `docs/design-notes.md` with their figures; the open items are in `signoff/pending`.

CI time. The last run of `.ci/run` (on a clean clone of commit afc7eae, with an empty HOME) took
22 min 15 s on 8 cores (110 CPU-minutes): the spec check 715 s, the fault 616 s; the run before it, on
the same circuits and benches, took 23 min 17 s and gave the same figures. Wall time of each bench's
runs in that earlier run, summed over its corners and samples, from the file times of its run folders: duty 1360 s (slowest corner 453 s), prescale 1325 s (439 s), dutyshift 1134 s (335 s),
dutymid 766 s (20 samples, 63 s each at most), tune 555 s (134 s), macro 280 s (66 s), startup 179 s
(44 s), bands 124 s, power 37 s, powerdown 35 s.

## Sign-off

`signoff` is a tool that the project needs: it is installed on the machine, and the project writes no
part of the checks that it makes. `make test` runs it whole on each configuration in `signoff/`; its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints before the run; SIGNOFF FAIL fails CI.

Set-up and check, from a clone with `../shared` beside it or not:

```
python3 -m pip install pytest==9.2.0     # the one package that the project's tests import
make test                                # unit tests, the pending list, then signoff run on every configuration
```

`bash .ci/run` does both (and installs `make` and `patch` from Debian where they are missing); it needs
the machine's own `signoff`, `ngspice` and the kit under `$PDK_ROOT`. `make sim` runs the main job alone:
the whole macro at the typical corner, printing f(OUT), f(DIV8) and the supply current.

## Pins

| Pin | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| EN | in | high runs the macro; low: no static current from VDD or through IBIAS, ring held, OUT and DIV8 at 0 |
| IBIAS | in | 20 uA reference sunk into the macro from a source on its own supply; the macro opens this path while EN is low |
| VCT | in | tuning, 0 to VDD; f rises with VCT; 0.3 V to VDD is the specified range |
| VDT | in | duty, 0 to VDD; mid-scale (VDD/2) is about 50 % |
| B3, B2, B1, B0 | in | band, binary-weighted, static; 1111 is the top band |
| OUT | out | clock into 50 fF |
| DIV8 | out | OUT / 8 from the TSPC prescaler (the self-test counter's clock) |

The self-test pins (REF, RST_N, TEST, SHIFT, LIM_LO[11:0], LIM_HI[11:0], DONE, PASS, SDO) join the top
with the logic.

## Cells

All hand-written SPICE in `spice/`, one block a file, the reason for each size beside its device; every
net between devices carries the kit's `cparasitic` as an estimated wire load until the core is drawn.

| Cell | File | Function |
|---|---|---|
| capravo | spice/capravo.sp | the top: wires the blocks, carries the macro's pins and the wire loads between blocks |
| bias | spice/bias.sp | IBIAS diode (switched by EN) giving VBN; VCTB, the complement of VCT, from an NMOS V-to-I with a floor current into a PMOS diode, with a MIM capacitor; EN low pulls VCTB to VDD |
| core | spice/core.sp, spice/duty.sp | band array (base unit plus 1, 2, 4, 8 equal units with dummies), summing PMOS diode and mirror leg biasing the top and bottom starvers; three starved inverters each followed by a transmission gate; sleep holds; PCK chain; the duty stage (`duty`, in duty.sp) |
| outbuf | spice/outbuf.sp | NAND with EN, then an inverter into 50 fF; OUT is never clamped |
| prescaler | spice/prescaler.sp | NAND with EN on PCK, three TSPC divide-by-2 stages in ripple and an output inverter; EN low resets every stage |

## Benches

Plain ngspice decks in `benches/` (each includes `surround.inc`: every input through 1 kOhm, EN with
100 ps edges, IBIAS from a PMOS mirror on its own supply, 50 fF on OUT, DIV8 into a kit gate input).
`capravo/bench.py` runs them at each corner for signoff: it sizes runs by counted periods, never by a
fixed time where the frequency is unknown, and searches VCT for a frequency by the secant method on
log f in at most four runs. `capravo/measure.py` measures period, duty and settling from the runs'
`wrdata` files; `tests/test_measure.py` tests it on synthetic waveforms.

| Bench | What it runs | Prints |
|---|---|---|
| macro | whole macro from EN rising, top band, VCT = VDD, 50 fF on OUT; settling plus three DIV8 periods | div_ratio, f_out_ghz, f_div8_mhz, idd_ma |
| tune | top band at VCT = VDD, and at VCT = 0.3 V until three periods have passed (counted) | fmax_ghz, fmin_mhz, ratio, vctb_ripple_hi_mv, vctb_ripple_lo_mv |
| duty | VCT searched for 500 MHz, then VDT at 0, 1/4, 1/2, 3/4 and 1 of VDD; no value if any point sticks | low_pct, high_pct, each point's duty |
| startup | from a settled sleep, EN rises, VCT = VDD; period settling from crossing times | settle_ns |
| powerdown | ring running, EN falls mid-cycle, VCT = VDD, VDT = VDD/2, B = 1111; current averaged 2.0 to 2.5 us after | idd_ua (VDD plus IBIAS pin), idd_vdd_ua, iibias_ua |
| power | VCT searched for 1 GHz; VDD and IBIAS pin power over 16 whole periods | p_mw |
| prescale | band and VCT searched for 100 MHz; the prescaler clocked by the core's own PCK | ratio_100m, band, pck_rise_ps |
| bands | f at bands 0000, 0111, 1111, VCT = VDD; the ring's own duty | f_b*_mhz, step_low, step_high, ring_duty_pct |
| dutyshift | duty at VDT = VDD/2 at 200 MHz and 1 GHz (stretch row) | shift_pts |
| dutymid | duty at VDT = VDD/2 at 500 MHz, 20 mismatch samples at tt (stretch row) | duty_pct |
| bands16, vctcurve | sweeps outside CI: `make sweep-bands`, `make sweep-vct` | f at each band; f against VCT |

## Why the sizes are what they are

Every size has its reason beside its device in `spice/`; these are the ones that set the macro's figures.

- **Reference and band current.** The 20 uA of IBIAS flows into an NMOS diode of eight fingers equal to
  one band-array unit (1u/0.5u), so a unit copies IBIAS/8 = 2.5 uA and the band current is
  2.5 uA x (1 + B). The diode's gate-drain tie is a switch that carries no DC current, so EN low opens the
  reference's path and pulls VBN to VSS: in sleep no current flows through IBIAS, and the power-down
  figure counts that pin with VDD. The VBN line carries only the 24 unit gates (about 0.15 pF with wire),
  so it re-establishes within the start-up budget at each wake.
- **Starvers.** The summed band current sets a PMOS diode; a 1:1 mirror leg into an NMOS diode biases the
  bottom starvers at the same ratio, so the ring's rising and falling edges are starved alike and its own
  duty sits near 50 % at every band. The starvers copy the diodes 16 times (top 64u, bottom 32u, at
  L 0.26u): at the fast corners the ring is starving-limited, and this copy ratio keeps fmax at ff_cold
  under the 3.0 GHz that the self-test counter's clock allows; at ss, 1.08 V, the starvers sit in triode
  and the inverters (6u/3u) and transmission gates set fmax. A 75 fF MIM capacitor on each starved
  stage's local rails (the starver drains) keeps the stage's gain above one at band 0000 on the fast
  corners, where the ring otherwise settled at VDD/2; it also compresses the bands (1.14 to 1.87 GHz at
  VCT = VDD, tt), which stays open in `signoff/pending`.
- **Transmission gates and floor.** The TGs (2.2u/4.4u at minimum L, about 1 kOhm at VCT = VDD) are at
  the size that maximises fmax beside their own junction load. At VCT = 0.3 V both TG devices are below
  threshold and fmin would spread by 10^3 across corners; a floor pair beside each TG, minimum-width
  copies of the starvers (NMOS on VN, PMOS on VP, L 0.26u), carries a fixed fraction of the starving
  current, so fmin tracks fmax and the tuning ratio stays between 19.6 (ff_hot) and 32.5 (ss_cold) (bench tune).
- **VCTB.** An NMOS V-to-I on VCT (W/L 1/4) and a 0.4 uA floor mirrored from VBN feed a 1u/1u PMOS diode,
  so VCTB falls as VCT rises; a 0.18 pF MIM capacitor (about ten times the TG PMOS gates) holds it
  against the ring's edges coupled through the TG overlap.
- **Duty stage.** An inverter on the TG node T1 (0.3u/0.6u, trip point 0.51 to 0.52 VDD at every
  corner) is joined at its output to a matched copy whose gates take VDT', VDT squeezed by kit rhigh
  resistors to 0.17 to 0.79 VDD: the copy moves the trip point without ever overpowering the signal, so
  the output toggles at every VDT. The TG node's RC edges scale with the period, which turns the trip
  point's shift into a duty shift (on the fast starved-inverter output the range was only 36 to 58 %).
- **Output buffer.** A NAND with EN whose DCK devices (0.62u N / 0.88u P, the load of a 0.5u/1u inverter)
  are split for a duty error under 0.4 points, then one inverter of 2.4u/4.8u, about fanout 5, into 50 fF:
  20-80 % edges of 49 to 110 ps at 1 GHz.
- **Prescaler.** PCK enters a NAND with EN (1.4u N / 1.6u P, trip point lowered so that slow PCK edges
  still give CK1 a full high phase) and a 1.2u/2.4u inverter; the first TSPC stage is 1.5 times the
  size of the other two, which run at half and a quarter of the rate. It divides from 10 MHz (ff_hot; the
  dynamic nodes leak below) to 3.75 GHz at ss with fast edges, and from 100 MHz with 0.7 ns edges.

## Planted faults

`tests/faults/` holds patches, each a deliberate test bug applied by signoff to a copy of the project;
each must turn a passing row into a failing one. `tg_pmos_gate_on_vct.patch` wires the transmission
gates' PMOS gates to VCT instead of VCTB (a slip made in one stage and copied to all three); the row
tuning_ratio must fail, and does: the ring's output stops at VCT = VDD, so no ratio can be taken.
`make_tg_pmos_on_vct.sh` writes the patch from the current core.sp.

## Files

`spice/` blocks, `benches/` decks, `capravo/` bench driver and measurements, `tests/` unit tests, their
inputs (`tests/cases/`) and the planted faults, `signoff/` the configuration (the locked limits and
corners are byte-equal copies), `docs/` design notes and the review table, `Makefile`, `.ci/run`.

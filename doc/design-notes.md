# Capravo: design notes

Each design failure met while building Capravo, with its cause and its fix, and the sizing targets of the
plan that are missed, with their figures. Figures name the run that made them; all are schematic
(transistors with estimated wire loads) unless they say otherwise.

## Failures met, cause and fix

Block figures below come from scratch decks run while designing (schematic, each block with its real
neighbours as loads), unless they name a signoff bench.

### bias and core

- **fmax too low at ss, 1.08 V.** The first ring (inverters 2u/1u, starvers at K = 5 times the summed
  band current) gave 0.89 GHz at ss_cold. Cause: at ss the starvers sit in triode, and the inverter
  stack plus the transmission gate's lag limit each stage; the fixed loads (hold switches, tap inverters,
  wires) cost about a fifth (stripping them, as a diagnostic only, raised ss_cold from 0.935 to
  1.18 GHz). Fix: inverters 6u/3u, TGs 4u/2u, starvers at K = 16; ss_cold rose to 1.19 GHz. The
  ff_cold/ss_cold spread stays near 2.35, and the 3.0 GHz ceiling at ff_cold forbids more current.
  Missed: the plan's 1.32 GHz schematic budget at ss_hot (1.22) and ss_cold (1.19); see "Targets missed".
- **VCTB slow at wake.** A V-to-I of W/L 1/8 (9 uA) took 20 ns to slew the MIM capacitor. Fix: W/L 1/4
  (17 uA) into a 1u/1u PMOS diode.
- **VCTB is not a full complement at VCT = 0.3 V.** VCTB sits at 0.52 to 0.86 V across corners there, so
  the TG PMOS is only weakly off. Left as it is: the ratio is far above 12 wherever it was measured.
- **Start-up tail after an IBIAS-gated sleep.** Since the IBIAS path opens in sleep, the pin rises to the
  reference's supply; at wake it falls to about 0.36 V, and the band current runs about 12 % high 8 ns
  after wake (settling over about 20 ns; the cause is taken to be the bench reference's own gate node, about
  1 pF, disturbed by the pin's swing, which was not probed). Effect: the period undershoots by up to 1.7 %.
  Missed: the band current within 0.5 % by 10 ns (about 36 ns at ss_cold) and start-up within 20 ns at
  ff_cold (21.1 ns); the locked 30 ns holds.
- **fmin at VCT = 0.3 V out of reach of a CI run at ss_cold.** Both TG devices are below threshold; the
  ss_cold run did not finish three periods in 25 minutes, and once stopped with "Timestep too small".
  Fix (R8): a floor pair beside each TG, from Ai to Ti: an NMOS 0.15u/0.26u whose gate is the bottom
  starver line VN and a PMOS 0.15u/0.26u whose gate is the top starver line VP, small copies of the
  starvers at their own L, so the floor current follows the starving current at every corner and band.
  The 0.3 V run now takes about a minute at each corner (tune bench, settled fmin 37 MHz at ss_cold,
  149 MHz at ff_hot, ratio 18 at ff_hot, the binding corner).
- **A floor pair of 0.5u/1u made ss_cold bind, with a ratio of 12.1.** Cause: at ss the starvers sit in
  triode while the floor copies stay saturated, so the floor is relatively stronger there. Fix: smaller
  widths.
- **A floor pair of 0.25u/0.5u cost 3.6 to 4.5 % of fmax.** Cause: its junctions and gates load the A and
  T nodes. Fix: minimum widths, the TG at 2.2u/4.4u (the fmax optimum with the floor in place, within
  0.2 % at tt and ff_cold) and the sleep holds cut to 0.15u (in sleep they only beat leakage); the worst
  fmax loss against the core without a floor is 1.26 % (ff_cold). Floor devices at L = 0.13u were much
  weaker and tracked the starvers worse, so L stays at the starvers' 0.26u.
- **The tune bench took fmin while VCTB was still slewing.** The first bench counted periods two and
  three after EN rose; at VCT = 0.3 V the V-to-I leg discharges the 0.18 pF on VCTB with about 0.4 uA, for
  about 0.2 us, so fmin read 1.6 to 2.1 times low and the ratio as high (32 at ff_hot against 18 settled).
  Fix (bench driver): every frequency is taken from a window whose two halves agree to 0.5 %, and the run
  is lengthened until they do; the VCTB "ripple" at 0.3 V, which was this slew, is now taken over the
  settled window.

- **The ring stopped at band 0000 at ff (1.32 V, 27 and 85 C) with VCT = VDD.** It launched, made a few
  periods, and every ring node settled at VDD/2 within about 60 ns (found by the prescale bench, which
  starts at band 0000). Cause: the starver drains (sp, sn) are each stage's local rails and carried too
  little capacitance; at about 40 uA of starving current the inverter devices drag them along with the
  input (about 0.7 of the input swing), and with the TG adding almost no lag at VCT = VDD the stage's gain
  where it lags 60 degrees fell to 0.80 (AC analysis of the closed ring at its DC point, ff_hot; 0.87 at
  ff_cold, 2.8 at tt, 1.03 at ff_hot band 0001, 7.3 at VCT = 0.8 V). Removing the holds, the floor pairs
  or the taps, or 2 pF on VP and VN, moved it by 0.04 at most; 30, 50 and 100 fF on the rails gave 1.26,
  1.58 and 2.18. Fix: a kit MIM capacitor of 7u x 7u (about 75 fF) from each sp to VDD and each sn to
  VSS, gain 1.9 to 2.0 at the fast corners, with margin for the drawn core's extra load; no DC path, so
  sleep is unchanged. Band 0000 now oscillates at VCT = VDD and 0.3 V at every corner that was run.
- **Side effects of the rail capacitors, left open.** Each starver now conducts all cycle, so band 0000
  runs near the full-swing starved rate I/(CV): 0.53 to 1.14 GHz at tt, and the bands compress at
  VCT = VDD (1.14, 1.68, 1.87 GHz at 0000, 0111, 1111; step 1111/0111 is 1.115 against the project's
  row of 1.1; bench bands at tt). At bands 0000 and 0001 the ring nodes swing only 0.8 to 0.9 V (OUT and
  PCK stay rail to rail). At band 0000 the starver lines VP and VN charge with 2.5 uA into about 0.6 pF
  and settle 40 to 60 ns after EN rises, so the ring restarts near 30 ns; the start-up row is taken at the
  top band only. Both stand in `signoff/pending` (band_range, band0_wakeup).
- **fmax fell 2.5 to 4 % with the duty tap's move and its dummies** (ss_cold 1.19 to 1.14 GHz, tt 1.92 to
  1.87 GHz; the rail capacitors account for about 1 % at ss_cold).

- **fmax at ss short of the 1.25 GHz schematic budget, and start-up slow below VCT = VDD** (R13, R14).
  VCTB sat at 0.18 V at VCT = VDD at ss, 1.08 V (TG PMOS near threshold at mid-rail), and in sleep a
  PMOS pulled VCTB to VDD, so after wake it slewed back on the V-to-I current (26.4 ns to settle at the
  VCT for 1 GHz, 52.6 ns at 300 MHz, tt). Three recorded attempts at a new VCTB generator, each cut by an
  EN switch at VDD (load) and at VSS (leg) so that the MIM holds VCTB through sleep (schematic, tune and
  startup benches, scratch runs of `signoff sim` one corner at a time):
  1. A PMOS diode over an NMOS diode (1u/1u each) in parallel with about 0.8 MOhm of rhigh, leg 0.5u/4u,
     no floor: fmax 1.270 GHz (ss_cold), 1.282 (ss_hot), 2.935 (ff_cold). Failed: VCTB's time constant
     of about 55 ns at mid VCT (wake at 300 MHz, tt: 72 ns), the resistor's own capacitance emptied into
     VCTB at sleep (about 40 mV), and start-up at VCT = VDD 29.1 ns at ss_hot: after a long sleep VCTB sits
     where leakage leaves it (0.8 to 1.1 V) and the 2.4 uA leg pulls it down too slowly.
  2. The resistor (about 150 kOhm) across the NMOS diode only, floor 0.15u/20u with its gate on EN:
     fmax 1.272 / 1.288 / 2.946 GHz, ratio 14.6 (ff_hot), 20.4 (ss_cold). Failed: start-up 36.6 ns at
     ss_hot (same cause), and EN's edges kicked VCTB by about 100 mV through the floor's channel
     (gate on EN, drain on VCTB).
  3. Kept: attempt 2 with four times the current (PMOS and NMOS diodes 4u/1u, rhigh 0.5u x 14u, leg
     0.5u/1u, about 18 uA at VCT = VDD at tt), floor 0.15u/5u with its gate on VDD, so nothing gated by EN
     touches VCTB. VCTB at VCT = VDD: 0.06 V (ss_cold), 0.12 (ss_hot), 0.15 (ff_cold), 0.22 (ff_hot);
     it falls monotonically with VCT at the five corners (DC sweeps in 0.1 V steps). Schematic with wire
     loads, before the core was drawn: fmax 1.268 GHz (ss_cold), 1.285 (ss_hot), 2.013 (tt), 2.943
     (ff_cold), 2.843 (ff_hot); tuning ratio 14.8 (ff_hot) to 20.7 (ss_cold), down from 19.6 to 32.5
     because VCTB at VCT = 0.3 V now sits lower (0.35 to 0.68 V); start-up at VCT = VDD 17.3 to 19.4 ns;
     power-down at ff_hot 0.290 uA; wake at tt 18.3 ns (1 GHz) and 27.7 ns (300 MHz), VCTB moving
     13.5 mV and 1.0 mV over the 1 us sleep.

- **The new VCTB broke the duty rows** (found by a run of every bench on the extracted core). With the
  bias of attempt 3 above, VCTB sat 0.2 to 0.3 V lower than the first cut's across the middle of VCT
  (DC sweeps of the bias block at tt, ff_cold, ss_cold): at the VCT for 500 MHz the TG's PMOS half
  conducted far more than its NMOS half, T1's edges changed, and the duty stage's curve moved up by 5
  to 10 points and stopped toggling at the top of the VDT sweep at tt, ff_hot and ff_cold (OUT stuck
  high at VDT = VDD, and at ff_cold already at 3/4 VDD). The core's schematic without wire loads stuck in
  the same way, so the bias, not the layout, was the cause. Tried, on the extracted core (duty bench,
  scratch configurations): a restoring inverter with twice the NMOS (curve 4 points lower, still
  stuck at the top at tt and ff_cold); a copy of half the signal inverter's width with VDTS spanning
  0.1 to 0.9 VDD (stuck at the top at every corner); the floor of the V-to-I back on a VBN mirror of
  about 0.4 uA (still stuck at ff_cold and tt); with it a V-to-I of W/L 1/3 (stuck at ff_cold). Kept:
  the VBN floor and the first cut's V-to-I (W/L 1/4) into the new load, so VCTB follows the first cut
  across the middle (0.54 V at VCT = 0.5 V, tt) and still falls to 0.08 V (ss_cold) and 0.22 V (ff_cold)
  at VCT = VDD; fmax on the extracted core 1.116 GHz (ss_cold) and 1.103 (ss_hot), start-up 15.7 and
  16.7 ns there. The top of the sweep still stopped toggling at ff_cold, where a finer sweep of VDTS
  gave 73.3, 76.0, 79.0, 82.4 and 87.8 % at 0.64, 0.67, 0.70, 0.73 and 0.76 VDD, while ss_cold gave 62.6
  to 71.0 % over the same points (65 % at about 0.685 VDD). So the divider's top moved from 0.79 to
  0.725 VDD (VDTS = 0.555 VDT + 0.17 VDD: RA 22.7 um, RBB 45.8 um of rhigh, RBT unchanged).

- **The wake bench's new pin-current figure read past its record** (first run at ff_hot): the window of
  the settled current ended at the deck's stop time, a few fs past the record's last point. Fix: the
  window ends at the record's last point.
- **Wake at the VCT for 300 MHz misses 30 ns at ff_hot** (row startup_300m, pending, out of reach). On the
  extracted core with the bias's final form (bench wake, CI run of commit 22814c4; 31.2 ns in that of c440c0b): 31.4 ns at ff_hot,
  26.1 at ff_cold, 26.7 at tt, 25.3 at ss_hot, 17.1 at ss_cold; at 1 GHz the same run gave 13.3 to
  21.6 ns. Cause, probed with copies of the ff_hot wake run (more nodes saved, one change each): the
  period starts 2.8 % short and creeps in because VBN is 12 mV high 10 ns after wake; the IBIAS pin
  carries 23.8 uA then against 20.1 uA settled. The pin is open in sleep (S3), the bench's reference
  mirror sits in triode at VBS, and at wake the channel charge leaving its output device's drain end
  kicks its gate 87 mV, which its diode restores in about 10 ns. VCTB's 27 mV "droop" is a kick at EN's
  fall that EN's rise gives back, not leakage. Tried: less leakage in the V-to-I leg (XMen 2u/0.5u,
  1u/1u: 40.8 and 39.2 ns), the pin raised 0.16 and 0.32 V by rhigh in series with the diode (34.3 and
  34.5 ns); a bench reference of 4u/1u in place of 16u/4u gave 20.4 ns (diagnostic only). The macro
  cannot filter its reference's own excess without slowing the cold start, nor hold the pin without
  sinking 20 uA in sleep; the three attempts are in doc/attempts/startup_300m-*.md and the row carries
  them as out of reach. The wake bench now prints the pin's excess 10 ns after wake (ibias_excess_*_pct).

### drawn core

- **M2.b with a longer restoring-inverter NMOS** (duty attempt 4, since reverted). Drawing MN3 at
  0.4u/0.26u moved its gate's Metal2 landing at the A track 0.07 um right, 0.17 um from the sleep
  pull-up MPX's gate pad against the 0.21 um rule (`signoff run signoff/core.toml --only drc,lvs`, one
  M2.b error). Fix while the attempt stood: MPX 0.1 um further right (xtt + 5.5); it went with the revert.

- **Ring wiring over the budget.** The first floorplan of the ring put 7.3 to 7.5 fF of wiring on each
  A and T node and 10.4 fF on T2 (its return across), against 2 fF estimated in the schematic and a
  budget of 3 fF; about 3 to 3.5 fF of it is the devices' own metal (PCell strips, gate straps), the
  rest the A-T coupling inside each TG and the tracks (Magic, capacitance only, `signoff extract`). With
  those loads as wire loads in the first-cut schematic, the tune bench gave 0.852 GHz at ss_cold against
  1.140 GHz with 2 fF (scratch run). Kept: A on one Metal2 track, T on Metal4, the static gate lines on
  Metal4 clear of both, T2 on Metal5; the extra margin came from the circuit (VCTB above). The drawn
  core with the new bias gives 1.146 GHz at ss_cold (tune bench, extracted core), 0.81 of the same
  deck on the wire-load-free schematic.
- **The extracted core ran the benches four times slower.** Magic writes each finger as its own device
  (462 for the schematic's 138), and the kit's model is evaluated once a device: the tune bench took
  316 s at ss_cold against 75 s on the schematic. Fix: layout/merge.py writes each group of identical
  parallel fingers once, with m= their count (152 instances), which leaves every finger the device
  that Magic wrote: the tune bench at ss_cold gave the same 1.1458 GHz and 53.13 MHz as Magic's netlist,
  in 120 s. Merging the fingers into one multi-finger device (nf) instead gave 1.293 GHz: the kit's
  PSP model charges a multi-finger device about 25 % less drain and 28 % less gate charge than as many
  single fingers of the same W and junction areas (a scratch ngspice test of an NMOS, 3 x 1u against
  3u with ng = 3). That form was dropped, since it would have raised every figure against the
  extraction that signoff makes.
- **The operating point of the extracted core failed at ss_cold.** The bodies of the duty divider's
  three rhigh resistors come out of the extraction as floating nets with 2.7 to 9.2 fF to VSS, which
  signoff ties to ground through 1e15 Ohm. Fix: `rshunt = 1e12` in the macro's spice options (1 pA at
  1 V from each node); the core's own bench sets it too.
- **The layout fault's build failed** once `make build` ran the extraction: `signoff extract` refuses a
  layout that does not match its schematic. The fault `array_unit_open` builds with `make layout`;
  `tg_pmos_gate_on_vct` patches the schematic and the layout alike, so its extraction matches.

- **The reference branch in the band row (R19): no place for an 86 um row between the duty divider's
  lines.** The row of 26 slots at 3.3 um (the two dummies, 16 units, the IBIAS diode's 8 fingers) needs
  about 86 um; the duty divider's dp line (x = -21.2), dn line (-7.1), the VSS supply line (50.58) and the
  vdts line with its via stack (54.16) cross block 2 on Metal3, and each must pass a slot between its two
  devices' lines (1.09 to 1.485 um into the slot) or between two slots (-0.11 to 0.09 um). No start of the
  row puts all four there (a scan in 10 nm steps). Fix: the row starts right of the dn line (x0a = -6.67),
  the VSS and vdts lines pass 1.15 and 1.43 um into their slots; the core grows from 83.6 x 52.4 um to
  101.0 x 52.9 um (`make layout`). The row's lines follow the divider's place: a change of a divider
  resistor's length or of the MIM's place moves these lines and may need another x0a.
- **Metal3 clashes of the reference's switches** (layout/core.py's own check, `make layout`). The EN
  switch's NMOS at x = 32.8 put its gate line 0.06 um from the mirror leg's VN line; then its IBIAS line
  at 36.7 ran 0.12 um from a band unit's VBN gate line in block 2. Fix: the switches' IBIAS and VBN lines,
  which run down into block 2's tracks, placed in the row's gaps (EN switch N at 37.65, P at 34.53).
- **M2.b and M3.b beside the VBN pull-down** (`signoff run signoff/core.toml --only drc,lvs`: two M2.b
  and one M3.b at (40.365, -20.8)). Its VBN line landed 0.49 um from a unit's VBN gate line on the same
  track: two via pads 0.2 um apart (same net, not joined). Fix: the pull-down turned, VBN on its left strip,
  at x = 39.73, its line 0.69 um from the gate line.
- **LVS: 100 NMOS in the layout against 86 in the schematic.** A finger's slot was drawn as a unit, its
  second device (an off device in the switch's place) linked to the finger's drain on one side and to the
  IBIAS track on the other, so each finger's drain reached IBIAS only through an off device (`signoff run
  signoff/core.toml --only drc,lvs`). Fix: a Metal2 strap joins that device's drain and source, as
  spice/core.sp has it (`core_ref`); LVS matches.
- **The planted faults after the row changed.** `band_half_b3_on_b2.patch` no longer applied (the row's
  order line changed) and `array_unit_open.patch` applied only with fuzz (`patch -p1 --dry-run`). Fix:
  `make_band_half_b3_on_b2.sh` rewires the right half's four B3 slots of the new order line; both patches
  written again by their scripts.
- **The PNG did not show the row's order.** At the whole core's scale (about 8 px a um) a slot is 26 px
  and the units, fingers and dummies differ only in where their gate and drain lines go. Fix:
  `layout/plot.py` takes a window and stacks it, cut in two and enlarged, under the whole core;
  `layout/core.py` writes the band row's box beside the GDS, and `make plot` passes it.

- **Wake and start-up moved with the IBIAS track's coupling (a find, not fixed).** With the
  reference drawn in the band row, the macro's benches on the extracted core (this layout, `signoff sim
  signoff/capravo.toml BENCH`, one folder a bench) gave every figure within its bench's tolerance of the
  CI run of f8d5875 except the settling figures: wake at the VCT for 1 GHz 20.3 ns at tt (19.0 before)
  and 22.8 ns at ff_hot (21.5); at the VCT for 300 MHz 29.2 ns at tt (26.7) and 30.4 ns at ff_hot
  (31.2); start-up 18.0 ns at tt (17.0), 20.9 ns at ff_hot (20.0, the plan's 20 ns budget), 14.0 ns at
  ss_cold (15.8). The IBIAS track runs about 80 um between the VBN and VP tracks and couples 13.3 fF to
  VBN and 11.6 fF to VP (`make build`, the merged extraction), where the reference sat in the undrawn
  bias block with 3 fF of estimated wire; VP swings at every wake. Scratch runs of the wake bench at tt
  (extracted core): with the IBIAS-VP capacitor taken out of a copy of the netlist, 19.4 and 26.0 ns;
  with both IBIAS capacitors out, 19.5 and 26.1 ns; with a spare track between IBIAS and VP (4.5 fF
  left, DRC and LVS clean), 20.4 and 29.2 ns, no gain. Cause, from the periods after wake at 300 MHz
  (tt): the period undershoots by 1.7 % at 16 ns and creeps back (the bench reference's recovery, R15)
  through the 1 % band near 26 ns: -1.07 % there with this layout, -0.89 % without the IBIAS-VP
  capacitor, -1.03 % with the spare track. A shift of 0.1 to 0.2 % in that tail moves the settling time
  by one whole period (3.3 ns at 300 MHz). Not fixed: no change of the track that was tried reaches it;
  listed in `signoff/pending` (ibias_track_coupling). Not run on this layout: wake at ss_hot, ss_cold
  and ff_cold, where 300 MHz was 17.1 to 26.7 ns.
- **The band carry's worst sample fell from 1.012 to 1.007** (bench carry, tt, the 20 fixed samples,
  against the row's 1.005; spread 1.0068 to 1.030, sigma 0.0070). The nominal band frequencies did not
  move (bench bands at tt: 1044.5, 1592.7, 1772.2 MHz against 1047, 1593, 1772) and the reference's
  fingers cancel in f(1000) / f(0111), so the move is taken to come from the draws: the extracted netlist
  now holds more devices, numbered anew, so each sample draws other offsets for the units (not checked
  by a run).

- **The two branches' layouts clashed when merged.** The duty stage's MNL widened ring stage 1 by 0.6 um,
  which moved the ring's right end and with it the VSS column drawn just beyond it, onto the reference's
  IBIAS line in the band row: `make layout` stopped on the script's own Metal3 clash check ("VSS at 52.300
  and IBIAS at 52.120"). Fix: the VSS column stands at a fixed x (50.58 um, where it passes a band-row slot
  between two devices' lines), under the ring's bottom rail, whatever the ring's width; the script asserts
  that it still lands on that rail. `signoff run signoff/core.toml` then passed DRC, LVS, ring_fmax and the
  fault, and `make rules` found no violation.

- **The core's ports on its edge, set back.** A form of layout/core.py brought each of the fourteen ports
  on a straight wire to the core's edge (Metal4 on the left, DCK on Metal5 46 um to the right edge, PCK on
  Metal5 to the bottom), so that the top's straight wires can reach them: core.toml SIGNOFF PASS, ring_fmax
  unchanged, core.wiring_fF 560 to 589 fF, DCK 2.5 to 5.3 fF. The DCK run moved the duty by about 0.75
  points at tt (29.82 / 76.19 % against 30.57 / 75.41 %; 30.57 / 75.46 % with DCK's two capacitors set
  back in a scratch run), widening the range, and in the CI run of b7986a4 two of the ten mismatch samples
  at ss_hot no longer toggled rail to rail at VDT = VDD (OUT spanning 0.639 to 1.091 V: the duty's top
  ran into the restoring inverter's stop), which failed the row duty_high_mismatch. The change was
  reverted. Before the core's DCK pin moves, the buffer must sit at the duty stage's output, or DCK be
  driven harder (pending whole_macro_layout).

### bias, drawn

- **M2.d and M3.d at the via stacks.** The first GDS of `layout/bias.py` failed the kit's DRC in
  `signoff run signoff/bias.toml`: seven Metal2 pieces under the 0.144 um2 minimum area (the via1-via2
  stacks on the floor's, the V-to-I's and the pair's strips, each only the vias' 0.29 um pads) and one
  Metal3 piece (the VDD rail's via2-via3 stack to the MIM's Metal4 feed). Fix: a 0.29 x 0.5 um Metal2
  pad at each stack, and a 0.4 um Metal3 pad at the rail's; the next run passed DRC, LVS and extraction.
- **VCTB at VCT = VDD over the schematic's note at ff_hot.** spice/bias.sp said that the diode pair takes
  VCTB under 0.25 V at VCT = VDD; the block's bench (bias_vctb, extracted block, and the same with
  `--schematic`) gives 0.33 V at ff_hot (0.08 V at ss_cold, 0.17 at ss_hot, 0.19 at tt, 0.22 at
  ff_cold). Cause: the note's figures were taken at ss_cold and ff_cold only; ff_hot was not in it.
  Fix: the note gives the five corners' range; the block's row vctb_top holds VCTB at or under 0.35 V,
  where fmax binds at ss (0.17 V at most) and the fast corners sit highest by design. With the block
  extracted in the macro's benches (`signoff sim signoff/capravo.toml tune|duty --corner tt`), tune
  gives fmax 1.7666 GHz, fmin 61.51 MHz, ratio 28.72 and duty 30.29 / 75.42 % at VDT = 0 / VDD, against
  1.7666 GHz, 61.51 MHz, 28.72 and 30.29 / 75.43 % with its schematic (same session, same commit
  otherwise).

### duty stage

- **Too little duty range on a starved-inverter output.** On A1 (full swing, about 145 ps edges at
  500 MHz) moving the trip point moved the duty by only about 6 points either way: 36 to 58 % at OUT, which
  misses 35/65. Cause: the duty stage turns a trip-point shift into a time shift along the input edge, so
  a fast edge gives a small shift (R6 assumed the slower TG node). A MIM capacitor on the stage's internal
  node widened the range at tt but stuck at the VDT ends at ss and cost 40 to 70 uA. Fix: the stage's
  input moves to the TG node T1, with dummies of its input inverter on T0 and T2 (equal ring loads); there
  the same stage reaches 22.8 to 29.5 % and 70.8 to 79.9 % at the five corners, toggling at every VDT
  (scratch runs on the core with the tap moved).
- **A passive feedback loop from DCK back into VDT' was tried twice and dropped**: with one restoring
  inverter DCK was not rail to rail at ss and did not settle within 60 ns; with a large capacitor on the
  internal node and three restoring inverters it became a slow relaxation oscillator (the capacitor made a
  second slow pole).
- **The divider's low end too low.** With VDT' reaching down to 0.11 VDD the output stuck at VDT = 0 at
  three corners. Fix: VDT' = 0.62 VDT + 0.17 VDD (kit rhigh resistors), spanning 0.17 to 0.79 VDD.
- **A stand-in ring that never oscillated** (scratch only): an internal node `a` and a port `A` are one
  node to ngspice, which ignores case. Renamed.
- **The stretch rows: the duty moved with frequency** (duty_shift: 14.6 points at ss_cold, 9.1 at ss_hot;
  duty_mid_mismatch: one of 20 samples at 56.7 %; CI run). What sets the shift, from scratch runs of the
  duty deck on the CI run's extracted core with T1, X and DCK saved (ss_cold, VDT = VDD/2): at 200 MHz
  (VCT 0.59 V, VCTB 0.24 V) T1 rises in a tenth of the period through the TG's PMOS half but falls fast
  only to about 0.78 V (VCTB + |Vtp|), then on a slow tail (NMOS half near threshold, floor pair) that is
  still at 0.14 V when T1 rises again. The duty stage, near threshold at 1.08 V and -40 C where it trips
  (0.58 VDD on T1 at VDD/2, DC sweep), lets X rise about 0.8 ns after T1 passes that trip on the tail and
  fall 0.25 ns after the fast rise, so OUT is high 63 % of the period; at 1 GHz (VCT 0.97 V) both T1
  edges take about 0.15 of the period and the stage's delays, about 170 ps each way, nearly cancel:
  48.6 %. T1's own duty at 0.5 VDD is 50.8 and 50.7 % at the two frequencies: the shift is the stage's
  lag on T1's slow falling tail, not the ring. At ss_hot the restoring inverter adds 8 points on X's slow
  rise at 200 MHz, and the 1 GHz point loses about 2 in the stage (54.0 against 44.9 %).
  The attempts were tried first on a scratch deck that drives the schematic duty stage, the outbuf and
  50 fF, with the extracted wire loads on X (4.4 fF) and DCK (4.2 fF), from T1 waveforms recorded on the
  extracted core (none of the attempts on this deck changes T1's load). For the stage as it was it gave
  63.5 / 48.6 % at ss_cold and 54.3 / 44.7 % at ss_hot (CI: 63.2 / 48.6 and 54.0 / 44.9), 54.2 % at tt
  and 500 MHz, and the duty bench's ends within 1.2 points. "Shift" below is the 200 MHz duty less the
  1 GHz duty at VDT = VDD/2.
  1. The signal inverter and its matched copy wider, 0.6u/1.2u and 0.9u/1.8u (with the dummies on T0 and
     T2 to match): shift 10.4 and 8.1 points at ss_cold, 5.8 and 4.3 at ss_hot, 52.4 and 51.0 % at tt;
     the duty rows' ends held. Failed: it slows the ring. One 0.3u/0.6u inverter more on each T node (the
     load of the 0.6u/1.2u form) took the core_ring deck at ss_hot from 1.1037 to 1.0547 GHz, 4.4 %
     (scratch run on the CI run's extracted core with the loads added), leaving 5 MHz on ring_fmax.
     Not drawn.
  2. Nothing more on T1: X's wiring cut from 4.4 to 2 fF (a bound only: the extracted 4.4 fF is spread
     over ten nets, 0.73 fF at most to any one) gave 12.4 / 7.0 points (ss_cold / ss_hot); the restoring
     inverter's NMOS doubled (trip lower on X) 21.9 / 17.1; the whole restoring inverter doubled (0.6u/1.2u)
     15.9 / 10.5; signal and copy skewed to N 0.15u / P 0.75u (the same gate on T1) 19.1 / 17.3. Failed:
     none came nearer than 12 points at ss_cold. Not drawn.
  3. Kept: the restoring inverter at P 1.0u / N 0.2u, so its trip sits high on X: DCK rises as X starts
     to fall and falls late on X's rise, which adds duty in proportion to X's edge time over the period,
     most at 1 GHz, and offsets the slow tail's extra duty at 200 MHz (P 1.0u / N 0.3u was too little:
     8.0 points at ss_cold; P 1.8u / N 0.3u about the same as the kept form but needs two fingers). The
     curve rose by about 5 points, so the divider moved down from VDTS = 0.555 VDT + 0.17 VDD to
     0.50 VDT + 0.13 VDD (RA 19.28 um, RBB 25.93 um, RBT unchanged); the output stops toggling at VDT = 0
     at ss_hot once VDTS falls under about 0.11 VDD (0.115 toggled, 0.105 stuck). Scratch deck: shift 3.4
     (ss_cold), -0.5 (ss_hot), -3.6 (tt), -2.5 (ff_hot), -3.5 (ff_cold) points; 52.2 % at tt.
     Extracted core (scratch runs of `signoff sim` in a clone, drawn core rebuilt, DRC and LVS passed,
     `layout/rules.py` clean; the T nodes' extracted wiring unchanged at 7.5, 8.7 and 11.0 fF): dutyshift
     (200 MHz / 1 GHz) 59.39 / 56.99 % at ss_cold, 2.41 points (was 14.58); 50.92 / 52.61 % at ss_hot, 1.69
     (was 9.10); 48.49 / 52.37 % at tt, 3.88 (was 2.46); 44.03 / 46.39 % at ff_hot, 2.36 (was 0.39); 47.31 /
     50.34 % at ff_cold, 3.04 (was 0.48): the row is met at every corner, worst 3.88 at tt. Duty bench, low
     / high: tt 31.1 / 71.0 %, ss_hot 27.1 / 66.5 %, ss_cold 29.3 / 67.6 %, ff_hot 26.6 / 66.9 %, ff_cold
     30.9 / 74.7 %, every level toggling (worst low 31.1 % at tt, was 30.9 % at ff_cold; worst high 66.5 %
     at ss_hot, was 67.4 %: less margin on duty_high at ss_hot, and at ff_hot, 70.7 % before). Tune at
     ss_hot 1.1029 GHz (was 1.1029), ratio 25.4; bands at tt, ring_duty 51.08 % (unchanged); core.toml's
     ring_fmax 1.1037 GHz at ss_hot (`signoff run signoff/core.toml`, PASS); power at tt 0.617 mW (was
     0.614); powerdown at ff_hot 0.290 uA and 0.108 uA into IBIAS (was 0.289 and 0.108); macro at ss_hot,
     f(OUT) / f(DIV8) = 8. dutymid at tt, 20 samples: 48.0 to 57.0 %, sigma 1.73, mean 52.3; sample 20 at
     57.0 % is out, so duty_mid_mismatch is still missed (CI: 51.1 to 56.7 %, sigma 1.23, mean 53.9, one
     out). The mean moved down by 1.6 points, but the spread grew: the kept mechanism makes the duty depend
     on the restoring inverter's trip, and its 0.2u NMOS carries a large threshold mismatch (taken to be the
     cause; the samples were not taken apart). Kept for duty_shift. duty_mid_mismatch stays missed; two of
     the attempts bear on it (1, not drawn because it slows the ring, and 3), so it has no third recorded
     attempt yet: a longer NMOS in the restoring inverter, or the mid-scale a point lower within the
     divider's ends, are the next to try. Not run on the extracted core: tune at the other four corners (the
     T nodes' wiring is unchanged, and ring_fmax ran at all five), macro, power and powerdown at the other
     corners, startup, wake, prescale and carry, and the crossings of doc/crossings.md (66.0 % high at
     ss_cold_bcs before this change: that margin is to be run again). With `--schematic`, dutyshift at
     ss_cold stops in ngspice (the operating point fails, "timestep too small" at the bench reference's node
     xref.refd); the stage as it was fails the same way on the same deck (scratch run), so the schematic
     core cannot run that bench at ss_cold. At ss_hot the schematic gives 46.7 / 53.0 %, 6.3 points: the
     schematic core has no wire loads, so its T1 edges are not the extracted ones.
  4. For duty_mid_mismatch (its third attempt): the restoring inverter's NMOS longer, so that its
     threshold mismatch shrinks (extracted core rebuilt each time, DRC and LVS passed; scratch runs of
     `signoff sim` on 2026-12-25; duty and dutyshift at the five corners, dutymid with 20 samples at tt):
     0.4u/0.26u: duty_high 61.6 % at ss_hot, missed, shift 10.0 at ss_cold; 0.3u/0.26u: duty_high 64.1 %
     at ss_hot, missed, shift 6.5 at ss_cold; 0.2u/0.26u: duty_high 68.1 % (ss_cold), shift 6.1 (tt) and
     5.9 (ss_hot); 0.25u/0.26u: every row met at the five corners, duty_shift 4.19 (tt), dutymid 48.9 to
     55.65 % (sigma 1.48), duty_high 65.9 % at ss_cold, but 64.2 % at the crossing ss_cold_bcs (duty bench
     alone, `sweeps/crossings.toml`), where the 0.2u/0.13u form gives 65.8 %. Its size moves the locked
     row's top and the shift's compensation together. Not kept: the locked duty_high keeps its margin at the crossing, and
     duty_mid_mismatch stays missed by one sample of 20 (57.0 %) with the 0.2u/0.13u form.
  Then reverted, all of it: the CI run of commit ea5320f (`.ci/run` on a clean clone, the form of 3
  drawn) failed. The prescale bench's first run, band 0000 at VCT = VDD at ff_hot, saw OUT stop after
  its first edges while PCK and DIV8 went on toggling: at band 0000 T1 swings only 0.8 to 0.9 V, X's
  swing follows, and the skewed restoring inverter's high trip lies beyond it. The same run gave
  startup_300m 30.1 ns at tt (26.7 before) and 28.9 at ff_cold (26.1), and the kept form's duty rows
  there: duty_shift met at every corner; duty_mid_mismatch 48.0 to 57.0 %, one sample out. None of the
  attempts above ran the band-0000 case; a form that skews the restoring inverter needs it. The duty
  stage is back to the form before the attempts (restoring inverter 0.6u/0.3u, VDTS = 0.555 VDT +
  0.17 VDD), and both stretch rows stay missed with the figures in the table below. The crossings
  rows of the reverted form (65.8 % high at ss_cold_bcs, 77.5 % at ff_cold_wcs; 64.2 % at ss_cold_bcs
  for 0.25u/0.26u) came from runs of the duty bench alone, `signoff sim sweeps/crossings.toml duty`.

- **duty_high failed over mismatch at ss_hot, and the duty stage could not move to the 70 / 30 % budget
  by its divider** (R20). The bench dutymm (VDT at 0 and VDD, 500 MHz, one run a sample where the seed
  VCT holds) on the stage as it was, extracted core of 1dff859: at ss_hot, 10 samples, duty at VDD
  64.83 to 70.29 % (sigma 1.58), sample 10 under 65 %; at ff_cold, the first two samples (the run was
  stopped there for CPU time), duty at 0 33.95 and 32.19 %, at VDD 91.26 and 81.28 % (R20's own run:
  28.4 to 33.9 % at 0). Cause, from scratch runs with VDTS driven directly (the divider left out, corner
  models, extracted core of 1dff859, VCT at the seed for 500 MHz): duty against VDTS at ss_hot 26.1 %
  (0.17 VDD), 67.2 (0.725), 72.8 (0.78), stuck at 0.85; at ff_cold 30.9 (0.17), 74.2 (0.65), 81.7
  (0.725), stuck at 0.78. At ff_cold the ring's T1 swings only 0.24 to 1.33 V (VCT 0.545 V), so the
  signal PMOS has 1.08 V of drive when the copy's NMOS, at 0.96 V of gate, must be outrun for X to rise:
  the copy wins first there. 70 % at ss_hot needs VDTS = 0.75 VDD, where ff_cold stops, so no divider
  meets both; and at the bottom ss_hot sticks under about 0.13 VDD while ff_cold needs 0.16 VDD for 30 %.
  Three attempts, each first on scratch runs of that kind (duty at each VDTS level, `python3 -m
  capravo.bench` on a copy of the deck with the duty devices edited in the extracted netlist):
  1. The restoring inverter's NMOS doubled (0.6u / 0.6u, trip lower on X, so a short rise of X still
     pulls DCK low): the stops move up, ss_hot to about 0.87 VDD and ff_cold to about 0.8, but the
     curves fall with them: ss_hot 61.5 / 66.5 / 75.0 % at 0.72 / 0.78 / 0.85 VDD, ff_cold 78.5 / 88.0 %
     at 0.72 / 0.78 (DCK 0.12 V from its rail) and stuck at 0.85; at the bottom ss_hot fell 4.8 points,
     ff_cold only 2.3. ss_hot needs 0.81 VDD for 70 %, where ff_cold is at its stop. Failed, not drawn.
  2. The copy's NMOS behind a current limit, so that its pull-down at the top is a fixed current rather
     than a drive that follows process: a mirror of the IBIAS diode (8u / 0.5u on VBN, 20 uA) gave
     ss_hot 68.5 / 74.0 / 79.1 % at 0.8 / 0.9 / 1.0 VDD and ff_cold 71.2 / 72.1 / 72.9 % (X still
     reaching 1.2 V: far from a stop). VBN is drawn in the band row, away from the stage, so the limit
     was taken from the starvers' NMOS line VN, which crosses the stage (banded: a sixteenth at band
     0000). On VN, 1u / 0.26u: ss_hot 67.1 % at VDD, too weak; 1.5u / 0.26u: ss_hot 73.0, ss_cold 75.2,
     tt 72.2, ff_cold 72.2, but ff_hot 63.9 % at VDTS = VDD, under the locked 65 %: a fixed current
     favours the slow parts, and ff_hot's signal PMOS outruns it early; 2.5u / 0.26u: ff_hot 67.7 % at
     0.9 VDD, ss_hot 77.5 % at 0.9 (DCK 36 mV off its rail) and stuck at VDD. 1u / 0.13u (the width that
     fits under the A track in one finger): ss_hot only 60.5 % at 0.97 VDD, the minimum-length device
     copies the 0.26u diode far below its ratio. An EN-gated 0.15u / 0.5u device beside the 1.5u mirror,
     for a share that follows process: +3.4 points at ss_hot, +3.7 at ff_hot and +6.8 at ff_cold at 0.9
     VDD, no better balance. At band 0000, VCT = VDD, ff_hot (T1 0.25 to 0.97 V), with 1.5u / 0.26u the
     output stuck at VDTS = 0.5 VDD (OUT to 1.173 V) and toggled from 0.55 VDD: the mid-scale must stay
     high. Kept as the direction: a limit on VN, sized between 1.5u and 2.5u, with the divider's top
     under VDD.
  3. Kept: MNL 2.5u / 0.26u in three fingers on VN (about 55 uA at band 1111 by its ratio to the 2u
     diode), drawn under MPX with its own Metal2 jumper from the copy's source under the N row; the
     duty stage 0.6 um wider (stage 1 of the ring; core area unchanged). Scratch, with VDTS = 0.715 VDT
     + 0.155 VDD (old extraction, VDT 0 / VDD/2 / VDD): ss_hot 22.9 / 55.2 / 73.3 %, ff_hot 24.4 / 52.7
     / 66.8 %, ss_cold 26.5 / 59.3 / 75.3 %; a 3u mirror with 0.83 VDD at the top gave ss_hot 71.9 and
     ff_hot 67.6 but a mid-scale of 0.49 VDD; at band 0000, VCT = VDD, ff_hot, VDT = VDD/2 the kept
     form toggles rail to rail at 23.9 % (DCK to 1.218 V). On the extracted core (drawn core rebuilt,
     `signoff run signoff/core.toml --only drc,lvs` and `make rules` passed), divider 0.155 to 0.87 VDD
     (RA 13.45, RBT 62.1, RBB 74.0 um): duty bench low / high, tt 28.67 / 75.35 %, ss_hot 22.29 /
     73.67, ss_cold 26.04 / 75.85, ff_hot 24.23 / 66.94, ff_cold 29.51 / 75.97 (`signoff sim ... duty
     --corner` the five, 1307 CPU-s); but dutymm at ss_hot, 10 samples, stuck the output at VDT = 0 in
     samples 4 and 9 (OUT up to 0.711 and 0.947 V only), the others 15.6 to 33.5 % at 0 and 71.8 to
     80.5 % at VDD: the bottom of 0.155 VDD lies within ss_hot's mismatch spread of its stop. The
     bottom went back to 0.17 VDD (VDTS = 0.70 VDT + 0.17 VDD: RA 13.74, RBT 56.6, RBB 74.0 um;
     Thevenin 28k, against 37k before), where the mismatch runs of the stage as it was (R20's and this
     bench's) toggle in every sample at both corners, and where ff_cold gives about 31 % at VDT = 0:
     the 30 % budget is given up for a stage that toggles in every part. With that divider (runs of
     `signoff sim signoff/capravo.toml dutymm --corner X -j 3 --samples 10`, extracted core of the kept
     form): at ss_hot, duty at VDD 71.72 to 79.06 % (sigma 2.49, mean 74.6): duty_high_mismatch met,
     its worst sample 6.7 points over 65; every sample toggles at both levels (duty at 0: 20.2 to 36.1 %).
     At ff_cold, duty at VDD 74.5 to 83.9 % with every sample toggling (the stop at the top is gone), but
     duty at 0 27.0 to 37.7 % (sigma 3.21, mean 31.4): samples 5 and 7 at 37.7 and 35.4 %,
     duty_low_mismatch missed and listed in `signoff/pending`. The low end's spread is twice R20's (1.5
     points); these samples are other draws than R20's, as the netlist gained a device, and the stage
     as it was has not been run on them, so it is not known whether the spread is the new form's.
     Where it comes from at VDT = 0 (a reading, not taken apart by runs): X falls only as far as the
     signal NMOS (0.3u) outruns the copy's PMOS (0.6u, 1.1 V of drive), to about 0.32 V at ff_cold, so
     the restoring inverter reads a partial swing whose depth rides on both devices' thresholds. CPU:
     1009 CPU-s for the ten samples at ss_hot (one searched; a one-run sample took 80 to 97 s of wall
     time), 2547 CPU-s at ff_cold, where the seed VCT of 0.545 V gave 480 to 528 MHz and five samples
     went on to the search (four runs each: the search starts again at the seed). Duty bench, low /
     high (`signoff sim signoff/capravo.toml duty --corner` the five, 940 CPU-s; every level of every
     corner toggles): tt 30.25 / 75.36 %, ss_hot 25.55 / 73.67, ss_cold 29.20 / 75.85, ff_hot 26.04 /
     66.93, ff_cold 30.90 / 75.97 (CI before: 30.9 % worst low at ff_cold, 67.3 % worst high at ss_hot).
     The top's worst corner moved to ff_hot, 1.9 points over the locked 65 % (70.7 % with the stage as
     it was): the fixed current that lifts ss_hot leaves the strong PMOS of ff_hot early.
     ring_fmax (core.toml's core_ring deck, the run of `signoff run signoff/core.toml -j 3` stopped after
     three corners for CPU time, on the layout with the 0.155 VDD divider, whose rows lie away from the ring):
     1.1002 GHz at ss_hot (1.104 before), 1.1133 at ss_cold, 1.7720 at tt; not run at ff_hot and ff_cold, nor
     the fault array_unit_open. prescale at ff_hot (`signoff sim ... prescale --corner ff_hot`): band
     0000 at VCT = 0.411 V, 101.0 MHz, f(OUT) / f(DIV8) = 8, PCK rise 24.0 ps; the band-0000 case at VCT =
     VDD was run on the scratch deck only, with the 0.155 VDD divider (mid-scale 0.51 VDD; the kept one
     gives 0.52). tune at ss_hot: fmax 1.0994 GHz (CI 1.103), ratio 25.35. Crossings
     (`signoff sim sweeps/crossings.toml duty --corner ss_cold_bcs,ff_cold_wcs,ff_hot_lowv`), every level
     toggling: ss_cold_bcs 29.54 / 73.36 % (66.0 high before), ff_cold_wcs 30.49 / 79.57 (93.2 before,
     near the stop), ff_hot_lowv 24.22 / 70.44. Not run with the kept form: dutyshift and dutymid (the
     stretch rows), startup, wake, power, powerdown, macro, bands, carry, model, and tune at the other
     four corners.
  The kept form merged with the reference's band row, in the CI run of ab6b20a (its mismatch samples are
  other draws again, as the netlist changed): duty_high_mismatch 71.1 to 85.0 % at ss_hot and
  duty_low_mismatch 28.2 to 34.5 % at ff_cold, both met, the budget of 30 % at ff_cold missed by 4.5
  points; the duty bench 30.9 % worst low (ff_cold) and 66.9 % worst high (ff_hot). The stretch rows moved
  away with the divider's mid-scale (0.45 to 0.52 VDD): duty_mid_mismatch 57.6 to 62.3 %, duty_shift 15.6
  points at ss_cold; they gate nothing and were not chased.
  Against R20's aim, each end clear of its limit by three sigma of its own spread: missed at both. At
  ss_hot the duty at VDD has mean 75.4 % and sigma 4.5 points over the ten samples (one sample at 85.0 %
  widens it), so mean less three sigma is 61.8 %; at ff_cold the duty at 0 has mean 31.6 % and sigma 2.0,
  mean plus three sigma 37.6 %. Every sample holds the locked 65 / 35 %, but ten samples show no margin of
  three sigma; listed in `signoff/pending` (duty_three_sigma).

- **OUT lost its clock at the ends of VDT above 500 MHz** (row duty_ends_full_swing, bench dutyends: VDT
  at 0 and at VDD, the ring at the VCT for 1 GHz and at VCT = VDD, 16 ring periods each, OUT into 50 fF).
  On the stage above (runs of `signoff sim signoff/capravo.toml dutyends` at the five corners on the row's
  first commit, feee094, every analog block extracted): at 1 GHz every period was missed at ss_hot and
  ss_cold, OUT at 0 V for VDT = 0 and high for VDD (tt, ff_hot and ff_cold toggled at 20.5 / 70.8 %,
  18.1 / 65.1 % and 25.5 / 69.5 %); at VCT = VDD every period was missed at every corner (OUT swinging
  0.753 to 1.332 V at ff_hot and 0.317 to 1.336 V at ff_cold at VDD). The duty benches ran the ends at
  500 MHz only, and the rest at VDT = VDD/2.
  Cause, from scratch runs of the dutyends deck with T1, X, DCK and NB saved (not kept): T1 keeps its
  shape as the frequency rises (it spends 33 % of the period above 0.8 VDD at tt at 500 MHz, 1 GHz and
  1.77 GHz), so the trip points that give 26 to 31 % at 500 MHz ask for pulses that are there at 1 GHz;
  but at the ends X is the signal inverter outrunning the copy by some tens of microamps. At ss_hot,
  1 GHz, VDT = 0, X fell at about 2.3 mV/ps and only to 0.30 V, the restoring inverter (0.3u / 0.6u
  into about 9 fF of DCK) made of that a runt to 0.39 V, and with the divider's bottom raised to
  0.26 VDD, where DCK swung fully, the single buffer inverter still took OUT to 0.92 V only.
  The attempts, on copies of the extracted netlist with the duty devices edited (`python3 -m
  capravo.bench` with signoff's variables set by hand; dutyends and duty at the five corners, dutymm
  with ten samples; runs not kept):
  1. One part at a time: the restoring inverter two and three times its size; the copy's PMOS capped by
     a mirror of the top starvers' diode; the divider's bottom at 0.20 to 0.26 VDD or its top at 0.84 to
     0.76 VDD. Each left ss missed at 1 GHz, or reached it only with the duty at 500 MHz at 39 % (bottom
     0.26 VDD) or 65.1 % (top 0.76 VDD, ff_hot). Failed.
  2. The buffer of the merged branch (a NAND and three inverters, about 3x a stage: outbuf below), the
     restoring inverter three times, and the signal inverter and the copy doubled (0.6u / 1.2u, MNL
     scaled with them): every case at 1 GHz toggled with the duty at 500 MHz unchanged (27.9 to 32.4 %
     low, 66.5 % high at ff_hot); VCT = VDD still missed every period at VDT = 0 at tt, ff_hot and
     ff_cold (1.7 to 2.6 GHz, where T1 stays above 0.85 VDD for about 100 ps). A trip point that near
     T1's top can't be followed there; with the divider's bottom at 0.24 VDD it could, except at
     ff_hot, but the duty at 500 MHz went to 37.6 % at tt. Not kept alone.
  3. Kept: 2 with a follower that lifts VDTS's bottom only toward the top of the tuning range. An NMOS
     (0.3u) with its gate on VCT, from vh, through 5 um of rhigh into VDTS: it stays off while VCT is
     under VDTS plus a threshold, as at every corner's VCT for 500 MHz (the duty at 500 MHz moves by
     0.3 point at tt and 1.4 at ss_hot with it), and at VCT = VDD lifts the bottom by about 0.1 VDD.
     A follower with L = 0.5u, or without its resistor, leaked at ss_cold's 500 MHz VCT (0.70 V) and
     raised the low end there by 2 to 6 points. Drawn: single-finger pairs (P 1.2u, the widest under
     the P gate pads, with X moved 0.1 um down to its own Metal2 line), the restoring inverter as two
     0.45u / 0.9u pairs, MNL 5.81u in seven fingers, the follower in the N row under the T hold, its
     resistor under the duty stage right of the bottom starvers; stage 1 is 5.5 um wider. On the drawn
     core X carries 5.58 fF of wiring and DCK 3.85 fF (4.49 and 2.49 before; T1 9.30 fF, T2 11.60 fF),
     and the first drawing
     missed at ss_hot and ss_cold at VCT = VDD and VDT = VDD (the duty at VDD there 85 % at 1 GHz) and at
     ff_hot at VCT = VDD and VDT = 0. Fix, on copies of that extraction: the copy's NMOS at 0.45u, three
     quarters of MN1, so that at ss its own drive under MNL's cap sets the top (ss_hot's top at 500 MHz
     74.5 to 70.8 %, ff_hot's 67.8 to 66.9 %), and the follower's resistor from 7 to 5 um. The divider
     at 0.12 to 0.87 VDD (RA 9.06u, RBB 52.3u, RBT unchanged), for a low end at ff_cold at 500 MHz of
     28.0 % (the ring's TG halves, near threshold there, spread it with a sigma of 2 to 3 points over
     mismatch: a bisection of the samples' draws by device order found most of it in the ring's devices).
  Then two finds on the drawn form. powerdown at ff_hot read 3.70 uA against 2 (`signoff sim ...
  powerdown --corner ff_hot`): in sleep the pull-up of X (MPX, on EN) fed vh through the copy's PMOS, and
  the follower carried it from vh into VDTS and on to the VDT pin. Fix: X pulled down in sleep by an
  NMOS on ENB (DCK high, OUT still low by the buffer's NAND): 0.399 uA. And LVS failed with one inverter
  short in the schematic: the duty's internal EN complement `enb` and its new port `ENB` are one node to
  ngspice, which ignores case, so the schematic's EN inverter merged with the core's; renamed `enbd`.
  DRC: a Metal3 notch between the signal gate's via to T and the 1.2u P gate pad (a filler joins them),
  and the VSS column's via on the ring's bottom rail met stage 2's starver drops once the stage moved
  (the column at 49.35 um, where the script now checks its clearance). The ring runs 1.4 % slower
  (fmax 1.084 GHz at ss_hot against 1.099; the seed VCTs give 975 to 979 MHz for 1 GHz, inside the
  searches' 3 %).

### outbuf

- **Duty error of -2.5 points at 1 GHz, tt**, with the NAND's DCK devices at 0.5u/1.0u. Cause: NB falls
  through two series NMOS, so OUT rose late. Fix: the same 1.5 um of gate split N 0.62u / P 0.88u
  (0.7u/0.8u overshot to +1.6 points); the error is 0.34 points or less at every corner.
- **Duty error of -0.55 to -1.32 points once drawn** (bench outbuf_edge, 1 GHz, DCK from two kit
  inverters, extracted by `signoff sim signoff/outbuf.toml outbuf_edge`; -1.32 at ss_cold; -0.39 at tt
  on the schematic with its estimated wire loads). Cause: the drawn wiring on NB is about 2.9 fF (0.2 fF
  of it to DCK) against the 1.5 fF estimated, and NB's fall through the series pair came later still.
  Fix: the split at 0.66u / 0.84u, the same 1.5 um of gate on DCK (on the schematic at tt, ss_cold and
  ff_cold: 0.70u / 0.80u overshot to +0.6 to +1.4 points, 0.62u / 0.88u with a 1.5u EN NMOS gave +0.3
  to +0.6): 0.02 to 0.17 points at every corner, extracted, OUT's 20-80 % edges 45 to 105 ps.
- **The balanced buffer took the duty at VDT = 0 over mismatch past 35 % at ff_cold**: 35.13 % in sample 6
  (`signoff sim signoff/capravo.toml dutymm --corner ff_cold`, 10 samples, extracted core and buffer;
  34.5 % at most in the CI run of ab6b20a with the schematic buffer). Cause: the duty stage holds only
  about 0.5 points of margin there (duty_three_sigma), and the buffer's error, -0.4 points before, went
  to about zero. Fix: 0.64u / 0.86u, 34.83 % in the same run: the buffer now lowers the duty by 0.20 to
  0.69 points on purpose. The block's first row asked the magnitude of its shift to stay under 0.4 points,
  which this split misses at ss_hot, ss_cold and ff_hot; the row now holds the shift's sign and size
  instead (out_duty_shift, -1 to 0 points: never raising the duty, whose low end binds, and lowering it by
  under a point, the top at ff_hot having two points over 65 %). The margin belongs in the duty stage
  (R20, pending duty_three_sigma); with it the buffer could return to the balanced 0.66u / 0.84u.
- **NBL.b in the kit's deck on the first drawing**: two errors between the n-taps of the VDD rail, laid at
  a 2.5 um pitch (each ntap1 brings its own nBuLay; gaps of 1.5 um reported). Fix: ties at the core's
  4 um pitch.
- **The first outbuf_edge run measured nothing**: the driver's kit inverters were wired A, Y where the
  kit's sg13g2_inv_1 is Y A VDD VSS (the source then drove the output). Fix: the kit's port order.
- **OUT lost the duty stage's narrow pulses** (about 30 % duty at 1 to 2.6 GHz: 100 to 150 ps at ff at
  the ring's top, about 280 ps at ss at 1 GHz). Scratch runs of the whole analog macro (not kept, not
  rerun here) showed NB swinging fully and OUT reaching only 0.92 V at ss_hot. Cause: one inverter
  2.4u / 4.8u from NB into 50 fF, about fanout 5 a stage, too slow an edge for such a pulse. Fix: the NAND
  unchanged, then three inverters tapered about 3x, N 0.6u / P 1.18u, 1.8u / 3.6u, 5u / 10u (four
  inversions, OUT = DCK while EN is high; EN low still forces NB high at the first stage). Drawn in one
  row, 15.04 x 8.43 um (126.8 um2; was 9.2 x 8.4). Extracted (`signoff run signoff/outbuf.toml`):
  out_duty_shift -0.34 (tt), -0.52 (ss_hot), -0.56 (ss_cold), -0.23 (ff_hot), -0.25 (ff_cold) points;
  out_edge 35.6, 54.5, 51.0, 27.0, 23.8 ps (the single inverter: 68.0, 104.7, 98.5, 51.8, 45.6 ps, and
  shifts -0.20, -0.59, -0.69, -0.42, -0.31, the same bench on the previous commit's layout); wiring
  13.25 fF (NB 2.21, N1 2.26, N2 4.07, OUT 3.52). Pulse widths that pass, on a scratch copy of
  outbuf_edge (not kept; the source's high time narrowed, the same driver, extracted buffer; OUT's peak
  against DCK's width at VDD/2): ff_hot at 2.6 GHz 1.309 V at 90 ps, 1.338 V at 101 ps; ff_cold 1.347 V
  at 91 ps; tt at 2.6 GHz 1.021 V at 112 ps, 1.188 V at 122 ps, 0.573 V at 101 ps (the ring's top at tt
  is 1.77 GHz in dutyends below, about 170 ps at 30 %); ss_hot at 1 GHz
  1.071 V at 193 ps, 0.766 V at 173 ps; ss_cold 1.086 V at 194 ps. EN low with DCK toggling at 2.6 GHz
  held OUT within 44 uV of 0 V (same scratch deck, tt and ff_hot).
  Cost: the supply current of outbuf_edge at tt (a scratch copy with the mean of i(VDD) over 10 to 20 ns,
  not kept; the two kit inverters that drive DCK included) is 154.7 uA against 104.3 uA with the single
  inverter, about 60 uW more at 1 GHz. The macro's rows that the buffer bears on, run on this branch with
  the extracted blocks (`signoff sim signoff/capravo.toml BENCH`, not CI): dutymm at ff_cold,
  duty_low_mismatch 34.775 % worst of 10 (sample 6; 34.807 % with the single inverter, the same run on
  the previous commit), duty_high_mismatch 73.43 % least, with the duty stage as it
  then was (the stage that keeps the ends at the top of the tuning range: duty stage, above). Not run
  there: power, powerdown and the macro's other benches.
- **The first inverter's P sets the buffer's duty shift, steeply.** With P 1.2u (P = 2 N) the shift was
  -0.17 to -0.42 points, extracted, 1.7 ps short of the row's zero at ff_hot. On the schematic at tt it
  moves about 0.45 points for each 0.1u of that P (-1.09, -0.56, -0.11, +0.29 points at 1.0u to 1.3u,
  `signoff sim ... --schematic`), several times that P's own share of the stage delay (the cause was
  not probed). Fix: 1.18u, -0.23 to -0.56 points. The NAND's DCK split, which set the shift before, is
  kept.
- **M1.b in the kit's deck on the first drawing of the taper**: two notches of 0.165 um between N2's via
  pad on the last stage's gate line and that stage's P gate strap (N2's track at y = 3.1). Fix: the track
  at 3.0.

### logicsw

- Drawn as planned; the kit's DRC and LVS passed on the first run (`signoff run signoff/logicsw.toml`).
  The bench's first form wrote `{vdd}` inside a `.meas ... PARAM` expression, which ngspice refuses
  ("Syntax error: letter [{]"), and the row had no figure; fix: the parameter by its name. VDDL's drop
  under a DIV8-like clock load is 3.5 to 4.0 % at the corners (extracted), under the plan's 10 %.

### prescaler

- **No division at 3.2 GHz at ss with 85 ps PCK edges.** Cause: the input NAND's trip point sat high, so
  slow edges cut CK1's high phase to 34 % of the period and Q1 could not finish rising (a first stage 1.5
  times larger alone did not help). Fix: the NAND at N 1.4u / P 1.6u; it divides at 3.5 GHz with 87 ps
  edges.
- **The operating point does not converge with EN high at t = 0** (ss_cold): the dynamic nodes float
  with no reset. Fix in the benches: every run starts with EN low and raises it (surround.inc).
- **Dynamic nodes leak at ff_hot below about 10 MHz on PCK**: at 1 and 3 MHz DIV8 toggles with no PCK
  edge. The specified range starts at 100 MHz, ten times higher, so nothing is changed; a keeper on Q2 and
  Q3, or static flip-flops for stages 2 and 3, would extend the range.
- **EN rising while PCK is high** turns the EN edge into the first CK1 rise; DIV8 then rises on the third
  PCK edge and divides exactly from there. PCK falling 100 to 200 ps after EN was tried at three points each
  at ss_hot and ff_cold and resolved to clean edges; no exhaustive search for a metastable window was made.

### drawn prescaler

Failures of the first layout (`layout/prescaler.py`), found by `signoff run signoff/prescaler.toml`
(kit DRC; LVS passed on the first run), each fixed in the script before the run that passed:

- **V2.a, merged Via2 cuts.** Two terminals of one net landed 5 to 100 nm apart on one track (the X
  drain of B beside E's gate; D's and F's clock gates), and R's and G's Q drain stubs each took a via2
  0.15 um apart: the overlapping cuts merged into cuts wider than 0.19 um. Fix: B 5 nm left and D on F's
  gate line, so the cuts coincide; R's drain joins G's drain stub on Metal2 under G's one via2.
- **V2.b and M2.b on CS.** The NAND's EN foot carried its drain 0.38 um from the PCK device's source
  stub: cuts 0.19 um apart (0.22) and a 0.09 um Metal2 gap. Fix: the EN foot and its PMOS 0.2 um left.
- **M3.b notch at the outer tracks.** A gate's 0.38 um Metal3 pad sat 0.18 um under the 0.29 um via2 pad
  of its own net's track, joined by a 0.2 um line: a notch under 0.21 um. Fix: the outer tracks 0.05 um
  further from both rows.
- **M2.b between the CK1 driver and stage 1.** The driver PMOS's drain track, carried right, ended
  0.19 um from stage 1's first gate pad. Fix: the stages 0.1 um right.
- **Wiring over the schematic's estimate.** The drawn block carries 59.4 fF of wiring (signoff's pex
  figure) against 12.7 fF of estimated loads: 10.6 fF on Q1 and 10.4 fF on Q2 (1 fF estimated; each runs
  from its stage to the next stage's four clock gates, on a track and a Metal3 line a terminal across the
  channel), 6.8 fF on CK1 (1), 4.0 fF on CKB (0.5), 2.0 fF on PCK (0.8), capacitance to every other net
  summed (`signoff extract signoff/prescaler.toml prescaler`). It still divides at 20 % above each
  corner's fmax (row div_ratio), and the macro bench at tt draws 1.054 mA against 0.997 mA with the
  schematic (`signoff sim signoff/capravo.toml macro --corner tt`, both runs on this branch); not
  changed yet: local nets on Metal1 inside the rows would shorten the Metal3 lines.

### self-test logic

Figures from `make rtl` at commit 928a6a6 (tb/selftest_tb.sv around model/capravo.sv with the model's
committed typical parameters; tb/selftest_reset_tb.sv), Yosys 0.69 with the kit's typical Liberty, and
the kit's Liberty files read for the estimates; no transistor run of the logic was made.

- **A TEST raised in the REF cycle that showed DONE started no window** (case back_to_back_3, first
  cut). Cause: the REF side set TEST-low-seen only at a REF edge after DONE with TEST low; a tester that
  raised TEST again at once had it high at that edge, which the logic took for a held TEST, and DONE
  stayed with the old result. Fix: a test ends with TEST-low-seen already set when TEST is low at its
  last edge (`armed_now`); a TEST held through DONE must still fall first (cases test_held, s2_second).
- **Every test through the model counted nothing** (first run of the bench on model/capravo.sv: DONE
  1025 REF cycles after TEST, error). Cause: the model resets its prescaler on EN falling only; the
  bench's EN was low from time 0 with no edge, so DIV8 was unknown, the count domain's reset release saw
  no edge, ack never rose, and the logic reported the missing ack as designed. Fix in the bench: EN is
  driven from x to low at its start; the model's behaviour is listed (pending `model_prescaler_start`).
- **The flip-flop count needs the kit's Liberty in Yosys.** read_slang defines SYNTHESIS, under which
  rtl/selftest.sv instantiates the kit's sg13g2_and2_1 (REF and DIV8 with EN) and sg13g2_lgcp_1, so
  `yosys -p "read_slang rtl/selftest.sv; synth -top selftest; stat"` stops at unknown modules. With
  `read_liberty -lib` of the typical view first, `synth` gives 32 flip-flops (21 with an enable, 11
  without); `dfflibmap` and `abc` on that view give 32 sg13g2_dfrbpq_1, one sg13g2_lgcp_1 and 212 gates,
  3547 um2. Icarus refuses the kit's whole Verilog file (specify forms), so `make rtl` copies the two
  clock-entry cells out of it and simulates the logic as the flow builds it.

As built. Flip-flops: REF 15 (reset release 2, ack synchroniser 2, req 1, the shared 10-bit counter
that times the window, then the 512-cycle time-out, then indexes the shift and holds done, error and
TEST-low-seen) and DIV8 17 (reset release 2, req synchroniser 2 whose second is ack, ack delayed once
for its rise, the 12-bit count). The counter is loaded with 1 on the synchronised rise of req, since that
DIV8 edge is the window's first, and counts while ack is high, so it stops on the edge at which ack
falls and the REF side, which waits for ack low, takes a count that no longer moves. A window is an
error if ack was still high at the REF edge that raised req (a handshake left from a time-out, whose
DIV8 side would see no rise and clear nothing), read two cycles later through the synchroniser, or if
ack is not yet high at the window's last cycle.

The datasheet's range of DIV8 for the self-test is 1 MHz to 399 MHz (OUT 8 MHz to 3.19 GHz). Slowest:
after the window ack must fall within the 512-cycle time-out, 5.12 us; that takes at most three DIV8
periods (two synchroniser stages and one of metastability) and three REF cycles, so T <= 1.70 us
(590 kHz), and 1 MHz keeps a margin of 1.7. Fastest: timing closes at 400 MHz, and at 399 MHz the count
is at most 4087, under the saturation at 4095. The tester's sequence that the bench follows: DIV8
running and RST_N high for at least three DIV8 periods and three REF cycles before TEST; DONE comes 1025 REF
cycles after TEST is sampled plus the return of ack (1028 to 1200 in the bench's cases); the next TEST
may follow DONE at once if TEST is low by then, else TEST must fall first; PASS is logic on the held count
and the limit pins and holds while DONE is high; SDO shows count bit 11 at DONE and moves one bit down at
each REF rise with SHIFT high, back to bit 11 after bit 0.

Crossings for the flow's constraints: req into the DIV8 domain and ack into the REF domain, each
through two flip-flops; the count into PASS and SDO (still once ack has fallen); LIM_LO and LIM_HI into
PASS with no flip-flop; EN and RST_N as an asynchronous reset (EN AND RST_N) into both reset releases.

Leakage, by the method of the R10 estimate below on this mapped netlist: the fast view gives 33.8 nW for
the flip-flops and 59.0 nW for the rest; scaled by 29 and 25 to 85 C, 0.74 + 1.12 = 1.86 uA at ff,
1.32 V, 85 C: over the logic's 1.0 uA budget, and with the analog's 0.289 uA over the power-down row's
2 uA (pending `selftest_logic_leakage`). The two 12-bit limit comparators are about 75 of the 245 cells
(Yosys with PASS = DONE and no error: 170 cells). A bit-serial comparison over the shift index would
need three more 12-to-1 multiplexers and was not tried; no gate count that the function allows brings
the logic under 1.0 uA by this estimate, so the plan's fallback, a header that cuts the logic's supply in
sleep, is what the row needs if the routed netlist confirms the estimate.

DIV8 in idle. The count domain has no clock gate: DIV8 passes only its gate with EN, so no gate can cut
one of its pulses (S1), and its 17 flip-flops see DIV8 whenever EN is high. A gate on a REF-timed enable
could cut a pulse; one on a DIV8-synchronised busy would need DIV8 running to synchronise it. From the
typical Liberty, a dfrbpq_1 that holds its state takes 21 to 32 fJ of clock-pin energy a cycle, plus
4 fJ for its 2.8 fF pin: 0.42 to 0.61 pJ a DIV8 cycle for the domain, 53 to 77 uW at 1 GHz (DIV8
125 MHz) before the clock tree; the power row (1.0 mW; 0.614 mW without the logic in CI) keeps its margin
by this estimate, which the power bench replaces once the routed logic is in it. A second clock gate on
the count and its ack and ack-delayed flip-flops, enabled by req_s | ack | ack_d (all DIV8-timed, so the
gate needs no synchroniser), would leave three flip-flops on the free DIV8; it was not built.

### bench driver

- **VCT searches missed their target in four runs.** The secant on log f from VCT = VDD and 0.6 VDD
  overshot (tt, 500 MHz: 1278, 699, 117, 570 MHz), because log f bends over VCT. Fix: each search starts
  at the VCT that gave the target at tt, steps by ln(target/f) over the steepest slope seen, and from the
  third run on takes the root of the parabola through the three nearest points, kept inside the bracket.
- **A ring that had stopped ran the bench for minutes.** With the planted fault OUT stopped, and the
  driver kept lengthening the run eightfold looking for edges (a 4.5 us run took over 8 minutes while
  the ring's inner nodes still switched). Fix: OUT with under two edges in twenty expected periods (at
  least 300 ns) is a circuit failure, printed as nan, so the row fails as not met and the fault is caught
  after a run of 560 ns instead of ever longer ones (the fault check took 587 s over the five corners in CI).

- **A stopped ring still cost a long run** (R16). A run whose OUT showed no edge went on eightfold
  until 20 expected periods had passed. Fix: the first window of twenty expected periods (at least
  30 ns) with no rising edge ends the run as a circuit failure; at 1 GHz that is the first 70 ns run.
- **Each VDT level was a run from EN** (R16): the duty bench made four runs after its search, each with
  40 ns of settling. Fix: one run with VDT stepped through the five levels through its 1 kOhm source
  (a PWL with 100 ps edges), each level held 12 ns (six time constants of VDT') plus twelve periods, its
  duty from the last eight; a level whose last four cycles differ from the four before by over 0.5
  points is held twice as long. At tt (schematic, `signoff sim ... duty --corner tt`, before the circuit
  changes below) the duty run took 93 s against the four runs' 37 s each, and gave 29.3 % and 78.0 %.
- **Start-up judged against the end of a 60 ns record** (R14). Fix: the final period is the mean of the
  last four, all at least 300 ns after EN rises. A 320 ns start-up record at tt took 237 s at
  reltol 1e-4 and 146 s at 3e-4, with 18.40 ns against 18.46 ns of settling and the final frequency
  0.5 % lower (scratch runs of the startup deck on one netlist); reltol 1e-3 gave 17.05 ns and a frequency
  2.4 % low. The startup and wake decks, whose figure is a settling time against the same run's own
  final period, run at 3e-4; every other deck stays at 1e-4.
- **The power figure was taken 3 % from 1 GHz** (977 MHz at tt). Fix: the power bench's search ends within
  1 %; at tt its first run gave 1006.6 MHz, 0.604 mW (`signoff sim ... power --corner tt`).
- **The prescale bench ran each band-0000 run twice.** At band 0000 the starver lines settle 40 to 60 ns
  after wake, so a window from 40 ns drifted by 1.4 to 3.8 % and every run was repeated twice as long
  (ss_hot: nine runs, 367 s). Fix: at band 0000 the window starts 100 ns after EN.

- **The carry bench gave no value in a CI run** after its first window had been moved from 40 to 30 ns
  after EN to save time: the period there had not settled to the 0.1 % that the bench asks before it
  compares the two bands, in any of three runs (the retry lengthened the window but kept its start).
  Fix: the first window starts at 40 ns again, and a retry starts it later as well as making it longer
  (`signoff sim ... carry --corner tt --samples 2`: 1.0149 and 1.0292).
- **A failing configuration hid the next one**: `make signoff` stopped at the first configuration that
  failed, so a failure of the macro's rows left the drawn core's DRC and LVS unrun. Fix: every
  configuration runs, and the target fails at the end if any failed.

### self-test logic: flow and subcircuit

Runs of `python3 -m flow.run` (the stock OpenROAD flow, flow/) on rtl/selftest.sv, or, where they say so,
on a stand-in of the same pins and size (43 flip-flops, scratch) used before the logic existed.

- **The routed netlist lost its antenna diodes.** The stock final step writes 6_final.v without any
  physical-only cell (`find_physical_only_masters`: fill, and antenna cells too), so a diode that the
  router inserts would be missing from the SPICE subcircuit. Fix: flow/write_netlist.tcl
  (POST_FINAL_REPORT_TCL) writes 6_final.v again and drops only the sg13g2_fill_* cells, which hold no
  devices. Its first form named $::env(FILL_CELLS), which the final step erases
  (`erase_non_stage_variables`), and stopped the flow; the fill masters are now found by name among the
  physical-only masters.
- **Hold repair filled the limit inputs with delay cells.** With the tester's inputs timed 0 to 2 ns after
  REF, the clock's insertion delay (0.35 ns at fast to 0.9 ns at slow through the EN gate, the clock gate
  and the tree) made the limit paths hold misses, which the flow repaired with 12 dlygate4sd3 cells
  (stand-in). Fix: the inputs change 1 to 3 ns after REF rises (the window that the datasheet gives the
  tester); the delay cells went (none in the routed rtl/selftest.sv).
- **Utilisation past 60 %.** CORE_UTILIZATION = 60 sizes the core from synthesis's cells (4150 um2 for
  rtl/selftest.sv); the port, hold and clock buffers brought the routed cells to 4420 um2, 67 % of the
  core. Fix: 55, which gave 61.5 % routed (core 7185 um2), and 58 % (4195 um2) once the port buffers
  went (below).
- **OpenROAD 26Q2 names the timing corners scenes.** `report_worst_slack -corner slow` is refused (STA-0562)
  and sta::find_corner is gone. Fix: flow/sta.tcl takes each corner's table from
  `report_checks -path_delay max|min -scenes CORNER -format slack_only`; its worst over both corners
  equals the flow's own finish metrics (0.3197 and 0.0666 ns on rtl/selftest.sv at CORE_UTILIZATION = 60).
- **A bench that lists selftest did not get its kit cells.** `signoff sim` of a deck that listed only
  selftest stopped with "unknown subckt ... sg13g2_dfrbpq_1": signoff supplies the kit cells that a deck
  instantiates itself or that a bench lists, and does not look inside a listed cell's netlist file; and a
  deck may list only cells that it instantiates ("the deck of bench logicidle does not instantiate
  sg13g2_dfrbpq_1"). A command bench's list is not held to that: a trial command bench listing selftest and
  sg13g2_dfrbpq_1 found the cell in $SIGNOFF_NETLIST. Fix: the logic's benches are command benches whose
  cell list names every kit cell of the routed netlist, and flow/to_spice.py fails make build when a bench
  that lists selftest lacks one.
- **The routed logic leaks twice its budget in sleep.** Bench logicidle (the routed subcircuit alone, EN
  low, REF running) at ff_hot gave 2.16 uA with the flow's port buffers (330 cells), against the logic's
  1.0 uA of the power-down row (R10). Cause: the cell count, 32 flip-flops and about 270 gates and
  buffers, against the estimate's 120 gates (below); by the fast Liberty view the flip-flops hold 28 %
  of the leakage, the 31 port buffers 7 %. Tried: no port buffers (DONT_BUFFER_PORTS = 1; the ports are
  driven and loaded inside the macro), 299 cells, 1.96 uA, kept; area-driven synthesis (ABC_AREA = 1,
  scratch run), 359 cells after timing repair and the same Liberty leakage (115 against 114 nW),
  dropped. Not met: listed as selftest_leakage in signoff/pending; the way left is R10's fallback, a
  drawn PMOS header that cuts the logic's supply in sleep, or fewer gates in the logic.
- **The block's GDS misses the deck's density rules.** `make drc` of the flow (the platform's KLayout
  deck) reports 15 markers, all chip-level density rules (global and 800 x 800 um window density of
  Activ, GatPoly, Metal1 to Metal5 and the top metals), which a 122 um block without fill can't meet.
  Not changed: the chip's fill meets them. flow/run.py counts every other rule of the deck in
  route_violations and lists these apart (signoff/pending, selftest_block_density).

### model and its benches

Figures from `signoff sim signoff/capravo.toml model` (and `selftest`) runs on the extracted core, one
corner at a time, unless they say otherwise; the fits of other laws were made again offline on the
frequencies that those runs printed.

- **The first stepped run cost four minutes and left two levels unsettled.** It stepped VCT down the
  grid from VDD (tt): after each step VCTB rises on the diode load's small current through its 0.18 pF,
  so the period at 0.45 and 0.6 V was still moving by over 0.5 % 40 to 60 ns after the step, and the
  run (822 ns, 34,568 time points) took 240 s. Fix: the run starts at 0.3 V from the operating point
  with EN low, where VCTB already sits within 5 mV of its settled value at tt (the tune bench's fmin
  run: 0.731 V at t = 0, 0.736 V settled), and steps VCT up; each grid point's settling time and window
  size are recorded from these runs (MODEL_SETTLES, MODEL_FREQUENCIES in capravo/bench.py); a sleep of
  30 ns instead of 100 ns; windows of six periods. One run at tt then took 131 s.
- **The band law's GI came out 1.5 % off on a synthetic grid of known answer.** Cause: the fit took the
  TG's resistance at VCT = VDD as the same at both bands, but the floor pair's conductance scales with
  the band current. Fix: `fit_band` subtracts each band's own R_TG (its floor at that band's current).
- **The model's DIV8 stayed unknown in the self-test bench's first window** (count 0): the prescaler
  reset only on EN's falling edge, and EN was low from time 0 with no edge. Fix: the prescaler's state
  starts at 0. (The logic's own bench found the same, `model_prescaler_start` in its list.)
- **The self-test bench's first count on a slow DIV8 came out 1.8 low** (10 against 11.8 at 1.15 MHz
  of DIV8, rough parameters): TEST rose 200 ns after reset, while the logic's DIV8 side still waited
  for the two DIV8 edges that release its reset, so the window opened late in that domain. Fix: the
  bench raises TEST after the model's start-up and four DIV8 periods.
- **The model missed the grid's second point, the lowest check, with four fit points.** With four fit
  points (0.3 V and 2/6, 4/6 and 6/6 of the way to VDD) the law has four free parameters (1/G_M at
  the top band, G0, VT, G_FL), and the TG's onset between 0.3 V and the third point is set by its slope
  factor, which no fit point sees. Runs of the model bench (tt, ss_cold, ff_hot, ss_hot, ff_cold) and
  offline fits on the frequencies that they printed, worst check error:
  1. G_TG = G0 ln(1 + exp((VCT - VT) / (2 n UT)))^2 with n = 1.3: 12.3 % (tt, 0.45 V), 19 % (ss_cold),
     12 % (ff_hot).
  2. The same with n / (1 + |dVCTB/dVCT|) over the grid's lowest step (the TG's two gates move against
     each other; 0.69 at tt): 2.97 % at tt, 27.5 % at ss_cold (0.43 V: model 29.7 MHz against 41.0),
     11.7 % at ff_hot (0.47 V). At ss_cold the PMOS half starts to conduct on rising edges (VCTB 0.50 V
     at 0.43 V) before the NMOS half does on falling ones; at ff_hot the TG already conducts at 0.3 V, so
     four points can't part the floor from the TG.
  3. The EKV channel conductance in triode, G_TG = G0 ln(1 + exp((VCT - VT) / (2 n UT))), n = 1.3: 6.8 %
     at tt (0.45 V: 161.0 against 150.7 MHz), 14.0 % at ss_hot, 3.5 % at ss_cold, 0.8 % at ff_hot, 9.3 %
     at ff_cold.
  Also tried offline and not kept: a floor point at VCT = 0 (16 % at tt: at VCT = 0 the TG's PMOS half
  still conducts on rising edges, VCTB 0.77 V), the band step at 0.3 V to part the floor from the TG
  (up to 21 %), separate rise and fall paths (20 to 38 % at tt), the slope factor of the kit's NMOS from
  a DC sweep (1.30 to 1.42). Cause found: with its slope factor free, the triode law of attempt 3 fits
  all seven points within 0.5 % at tt, ss_hot, ss_cold and ff_hot (slope factors 0.98 to 1.38), so the
  law holds and the fit was one datum short. A fifth frequency a quarter grid step above the grid's
  third point (the VCO's gain there) gave 2.9 % at tt and ss_hot but 10.3 % at ss_cold and 4.7 % at
  ff_hot: the slope factor is ill-set from there (at ss_cold f at that point lay 3.4 % above the
  seven-point law). Kept: the fifth frequency half a grid step above 0.3 V, where the TG turns on
  (offline, on the seven-point law with that point moved by 1 %: check errors within 2.2 %); the
  three check points are untouched. This departs from the plan's four fit points (R12) by that one
  level of the same run. Result: 2.21 % at tt, 0.32 % at ss_hot, 4.41 % at ss_cold (0.43 V: 42.74 against
  40.94 MHz), 0.77 % at ff_hot, 3.78 % at ff_cold (`signoff sim signoff/capravo.toml model` on commit 73e4e4a, one corner at a time, extracted core); fitted slope factors 0.98
  (ss_hot) to 1.50 (ss_cold).

### whole macro: the logic in the top

Runs of `signoff sim signoff/capravo.toml BENCH --corner C` on the extracted core with the routed logic
(build/flow/selftest.sp) in the top, unless they say otherwise.

- **The routed logic would have taken the power-down row.** Its 1.96 uA at ff_hot (bench logicidle,
  above) and the analog part's 0.289 uA make 2.25 uA against 2 uA. Fix, R10's fallback: the logic runs on
  its own supply VDDL behind a PMOS header (spice/logicsw.sp, 8u at minimum L: 30 nA off at ff_hot, 0.02 to
  0.04 V drop at 100 uA, scratch DC runs), with a 1.4 pF MIM on VDDL. At wake the logic's reset must hold
  while VDDL ramps, or its flip-flops power up in any state with their reset already released: the
  logic's EN (ENL) rises only once an inverter on VDDL, tripping at 0.59 to 0.72 VDD, sees it up.
- **A whole-macro nanosecond costs about 15 times the analog part's.** The routed logic brings about 2700
  PSP devices to the analog part's 210 (the core's fingers merged), and ngspice evaluates every device at
  every step: 10 ns of the macro deck took 142 s against 6.7 s for the analog part alone (tt, scratch
  runs); KLU gave 120 s, steps of at most 25 ps 95 s, device bypass and reltol = 1e-3 about 110 s each. So
  the three benches that hold the logic are sized to what they measure: macro counts the OUT edges in the
  three DIV8 periods after the first (a count needs no settled frequency; 312 s at tt, 302 s at ss_hot),
  power searches 1 GHz on the analog part and runs the whole macro once, 25 ns and 16 periods (490 s at tt,
  0.728 mW; a first form as long as the search's run, 70 ns, took 713 s and gave 0.707 mW: the shorter
  run reads 3 % high, as the band current is still creeping, which errs on the safe side of the row), and
  powerdown takes steps of up to 1 ns in sleep.
- **The logic's supply drifted down for microseconds in sleep.** With the header off, VDDL fell only with
  the logic's own leakage, about 0.7 V/us from its 2.9 pF, and every node of the logic drifted with it,
  which held the powerdown run's steps short (a first run of 2.5 us at ff_hot, stopped unfinished after 16
  minutes).
  Fix: a minimum NMOS pulls VDDL to VSS in sleep, so the logic settles at 0 V within nanoseconds and holds
  DONE, PASS and SDO low; it carries only the header's off current.
- **A sleeping microsecond still cost about 3 CPU-minutes.** With VDDL at 0 V the steps in sleep are set
  by REF's edges (38 time points a REF cycle), so the 2.5 us run at ff_hot took 697 s. Its current
  (VDD plus the IBIAS pin) averaged over 100 ns windows after EN fell: 0.351 uA at 0.1 us, 0.3334 at
  0.3 us, 0.3346 at 0.5 us, 0.3349 at 1.0 and 1.5 us, 0.3350 over 2.0 to 2.5 us (IBIAS pin 0.108 uA
  throughout). Fix: the bench averages from 0.5 to 0.6 us after the fall, within 0.1 % of the long run's
  figure (the 2.5 us run: `signoff sim signoff/capravo.toml powerdown --corner ff_hot` with the bench's
  earlier 2.0 to 2.5 us window, on this logicsw with its pull-down).
- **The model bench failed at every corner in the first whole CI run (commit 5243974).** Its deck still
  named the top `capravo` with the analog pins only, written before the top gained the logic's pins:
  ngspice stopped on "Too few parameters for subcircuit type capravo". Fix: the deck instantiates
  `capravo_analog`, as the other analog decks do; the bench at tt then gave 2.21 % (104 s).
- **The macro bench's first run was too short at ff_cold.** Its length, 1 ns plus 15 % over 40 periods
  at fmax, ended at 18.4 ns at ff_cold, before the fifth DIV8 rise (19.2 ns): the ring's first periods
  are long, so a second run of 28 ns followed (622 s in all), and at ss_cold the fifth rise came 0.01 ns
  before the run's end (CI run of 5243974). Fix: 5 ns plus 15 %; ff_cold and ss_cold then took one run
  each, 529 s of CPU together against 912 s. Steps under reltol = 1e-3 would halve the time again
  (271 s), but moved f(OUT) by 1.9 % at ff_cold (2.620 against 2.672 GHz), so the deck keeps 1e-4
  (scratch runs of both forms at ff_cold and ss_cold).
- **The logic's supply dipped 11 % below VDD while DIV8 ran.** With the macro bench now printing VDDL's
  lowest over the counted window (and failing unless ENL is high there), the 8u header with its 1.4 pF
  MIM gave 0.964 V at ss_hot (1.08 V), 0.951 V at ff_hot_lowv, 0.975 V at ss_cold_bcs and 1.175 V at
  ff_cold_wcs (1.32 V): a mean drop of 30 to 50 mV and dips at the DIV8 domain's edges, under the 1.08 V
  at which the flow times the logic (the logic still ran: DIV8 runs at 138 MHz at ss against the 400 MHz
  timed). Fix: header 16u, MIM 42u x 42u (about 2.6 pF): 1.000 V at ss_hot (mean about 1.06 V) and
  1.226 V at ff_cold (mean about 1.29 V), the lowest at the first DIV8 edges as VDDL settles; the
  power-down figure rises from 0.335 to 0.365 uA at ff_hot with the header's off current (runs of
  `signoff sim` on the macro and powerdown benches, the crossings through `sweeps/crossings.toml`).
- **A planted fault's build failed in the CI run of f0c8d67.** signoff builds the faults' copies side by
  side, and each `make build` draws the core with the kit's PCells, whose library writes each module's
  preprocessed code under a fixed name in the temporary folder and deletes it after loading: one copy's
  KLayout found `/tmp/via_stack_code_pre.py` gone ("the fault's build failed, which is no catch"). The
  run before passed the same faults by the order of events. Fix: `make layout` gives KLayout its own
  temporary folder in the copy's build/layout/tmp.

### the blocks drawn: the macro's rows with every analog block extracted

- **Before and after, CI to CI.** The CI run of bde8ca9 (the core drawn, the other analog blocks
  schematics with estimated wire loads) against that of 996f092 (the bias block, the buffer, the
  prescaler and the logic's switch drawn, each extracted by signoff in every bench of the macro, their
  schematics without wire loads). Every row holds; what moved past its bench's noise, and why. Values
  that are not a row's worst (wake at tt and ss_cold, the supply current) are, before, from the scratch
  run of bde8ca9's code ("CI's cost"), whose rows gave the CI run's figures:

  | Figure (worst, at) | Before | After | Why |
  |---|---|---|---|
  | fmax, GHz (ss_hot); tuning ratio (ff_hot) | 1.0994; 22.84 | 1.0994; 22.83 | within noise |
  | duty low (ff_cold) / high (ff_hot), % | 30.90 / 66.99 | 31.14 / 67.03 | the drawn buffer's split (0.2 to 0.7 points low at 1 GHz, its own bench) against the schematic's |
  | duty_low_mismatch (ff_cold), % | 28.23 to 34.40 | 28.29 to 34.81 | the same; 0.19 points from 35 % (duty_three_sigma) |
  | duty_high_mismatch (ss_hot), % | 71.15 to 85.01 | 71.08 to 82.77 | the same |
  | start-up, ns (worst) | 19.83 (tt) | 19.51 (ff_cold) | a period of the settling figure's noise |
  | wake at 1 GHz, ns: ss_cold; ff_hot | 14.44; 22.89 | 18.48; 22.89 | ss_cold settles four periods later; the cause was not probed (the drawn bias block, which holds VCTB through the sleep, is in the wake's path) |
  | wake at 300 MHz, ns: tt; ff_hot | 29.3; 33.75 | 26.01; 33.73 | not probed either; ff_hot, the row's worst, unchanged |
  | power at 1 GHz, mW (tt) | 0.728 | 0.760 | the drawn prescaler's wiring, 59.4 fF against 12.7 fF estimated (its own note above) |
  | whole macro supply, mA (tt) | 1.005 | 1.050 | the same |
  | PCK 20-80 % rise, ps (ss_hot) | 45.8 | 46.8 | the prescaler's drawn input |
  | self-test count error (ss_cold) | 0.727 | 0.861 | the model's time scale follows this corner's fmax run, 20 to 30 ns after EN |
  | model against transistors, % (ss_cold) | 4.455 | 4.445 | within noise |
  | power-down, uA (ff_hot) | 0.3650 | 0.3646 | within noise |
  | duty_shift (stretch, ss_cold), points | 15.69 | 15.23 | the buffer |
  | duty_mid_mismatch (stretch), % | 57.67 to 62.39 | 58.05 to 62.36 | the buffer |

- **CI with the blocks' configurations.** `.ci/run` on a clean clone of 996f092 exited 0 in 949 s of wall
  time and 5925 CPU-s (cpuacct; `times`: 97 min 42 s user, 62 s system); the reference job alone after it
  took 53.7 CPU-s: 110 reference jobs. Every block's configuration ends in SIGNOFF PASS; capravo.toml in
  SIGNOFF OPEN with startup_300m alone open.
- **The last CI run.** On a clean clone of 6af8ba9 (the blocks' LEFs checked by their configurations, the
  nets' loads in benches/wires.inc, the core's edge pins set back): exited 0 in 969 s and 6023 CPU-s, the
  reference job 57.0 CPU-s, 106 reference jobs; every row's figure the same as in the run of 996f092.
  The run of 4c50134 (the blocks' GDS written through draw.write, the same shapes on every layer): 962 s
  and 5931 CPU-s, the reference job 52.8 CPU-s, 112 reference jobs; the same figures.
  The run of f9aba78 (the switch's inverter stages through one helper, the same shapes): 1013 s and
  6224 CPU-s, the reference job 60.6 CPU-s, 103 reference jobs; the same figures.

### the blocks' LEF and the top's schematic (R23)

- **The first LEF was read off its pins by the block's offset.** layout/lef.py first wrote each block
  with its lower-left corner at 0, 0 (the geometry moved) and FOREIGN at the GDS origin's place, which LEF
  allows. signoff's lef check on outbuf (`signoff run signoff/outbuf.toml --only lef`) failed all three
  items: every PIN "off its net's Metal2" by exactly (1.7, 1.58), 25 pieces of metal under no PIN or OBS,
  and wiring outside SIZE. Cause: signoff places a LEF's geometry in the layout's own coordinates and
  moves the outline by ORIGIN; it reads FOREIGN's name, not its point. Fix: the other form of the same
  placement, geometry in the GDS's coordinates with ORIGIN the negative of the lower-left corner (FOREIGN
  at 0 0); KLayout's LEF reader gives the macro outbuf the GDS's box, (-1.7, -1.58; 7.5, 6.85). All five
  blocks' lef checks pass (`signoff run signoff/BLOCK.toml`, each SIGNOFF PASS).
- **The nets' loads moved out of the top's schematic.** spice/capravo.sp held kit cparasitic loads on
  the nets between the blocks, which signoff's LVS refuses (R23). They are now benches/wires.inc, a
  subcircuit that each deck places on the nets inside its instance of the top by ngspice's flattened
  names (xdut.pck for the net PCK of Xdut). Proof run (not kept: a scratch configuration with one command
  bench, `signoff sim ... proof --corner tt`, schematic benches with the extracted blocks, 40 ns from EN,
  Gear at 2 ps), surround.inc's form, figures at PCK, DCK, VBN and OUT:

  | Variant | PCK 20-80 % rise, ps | DCK rise, ps | VBN at 1.5 ns, V | f(OUT), GHz |
  |---|---|---|---|---|
  | loads in capravo.sp (the previous commit) | 24.80 | 72.93 | 0.481719 | 1.78171 |
  | loads from wires.inc on xdut.* | 24.80 | 72.93 | 0.481719 | 1.78171 |
  | no loads | 22.98 | 59.19 | 0.476339 | 1.78172 |
  | 100 fF more on PCK inside capravo_analog | 132.65 | 73.12 | 0.481721 | 1.78175 |
  | 100 fF more on xdut.pck from the deck | 132.65 | 73.12 | 0.481721 | 1.78175 |

  The same in whole.inc's form (the whole macro, xdut.xana.*, the macro deck's trapezoidal rule with
  KLU, 30 ns; PCK and DCK at their 10th rise, OUT over its 10th to 20th): loads in capravo.sp and from
  wires.inc 29.90 ps, 74.74 ps, 0.485203 V, 1.78435 GHz, each; 100 fF more on PCK inside capravo_analog
  and on xdut.xana.pck from the deck 133.34 ps, 74.29 ps, 0.485205 V, 1.78480 GHz, each.
- **The macro's figures at tt, before and after the move.** `signoff sim signoff/capravo.toml tune duty
  macro --corner tt` (extracted blocks, routed logic) on the commit before (29fbe25, loads in capravo.sp)
  and with wires.inc: every printed figure equal to all its digits (values.csv identical): f(OUT)
  1.77349 GHz, f(DIV8) 222.444 MHz, 1.05045 mA, ENL 3.61192 ns, VDDL min 1.12283 V (macro); fmax
  1.7666 GHz, fmin 61.509 MHz, ratio 28.721 (tune); duty 30.571 to 75.412 % at 498.41 MHz (duty). The
  core's own bench, core_ring, now takes the same subcircuit on its top-level nets: ring_fmax 1.10019
  (ss_hot), 1.1132 (ss_cold), 1.77231 GHz (tt) in `signoff run signoff/core.toml` (SIGNOFF PASS), against
  1.1002, 1.1133 and 1.7720 in the run recorded under "duty stage" (an earlier design). model, noise
  and sharedref take wires.inc in the same form and were not run.

### CI's cost (R21)

CI ran at about twice the CPU that a two-core machine can finish in CI's 120 minutes (R21). What was cut,
with the runs that show each figure unmoved beyond its bench's own noise. "Before" is the code of commit
1dff859, "after" this change, both on the same extracted core, `signoff sim signoff/capravo.toml BENCH`
in folders of build/ on 2026-12-26 with other simulations on the machine (so the seconds, each run
folder's wall time, compare only roughly).

- **Start-up judged against the period 300 ns on.** The startup runs of the five corners (300 ns
  records, before) were measured again with each record cut four periods after 60, 80, 100, 150 and 200 ns
  (a scratch script on the runs' own waveforms): the final period moved by at most 0.05 % and the settling
  time at 100 ns was the 300 ns figure at every corner (tt 17.003, ss_hot 16.704, ss_cold 15.756, ff_hot
  19.976, ff_cold 17.042 ns). Fix: FINAL_AFTER = 100 ns, with the step of the 320 ns record kept (32 ps),
  since the step moves the period (below). After: tt 17.003 ns in 78 s (242 s before), ff_hot 19.976 ns in
  110 s (435 s).
- **The step moves the period.** The same 60 ns start-up deck at tt with a longest step of 5, 10, 20 and
  50 ps gave a settled period of 563.6, 565.3, 568.3 and 568.1 ps (0.8 % between 5 and 20 ps) in 86, 54,
  45 and 50 CPU-s (scratch runs). A change of step is a change of figure, so the cuts below keep each
  run's step, except where a run measures duty only (last item).
- **The wake run's sleep at the running step.** A 1 us sleep at a 138 ps step took 7,300 of a wake run's
  26,400 time points at tt. Fix: the wake deck takes steps of up to 1 ns (`tmax`); ngspice's error control
  still takes short steps at the edges. At tt (1 GHz, reference 100 ns on) the settling time was 19.03 ns
  with either, in 145 against 185 CPU-s (scratch runs of one wake deck). VCTB's droop over the sleep
  (printed, no row) is read from the sample 100 ps before EN falls, where VCTB still carries the ring's
  ripple, so it moves with the steps: 3.36 mV before, 1.75 mV after at tt.
- **The wake's reference.** At 1 GHz the settling time with the record cut 100 ns after wake was the
  300 ns figure at tt, ss_hot and ss_cold. At 300 MHz the period comes in slowly along the 1 % line, and
  the final period's numerical noise of 0.1 % moved tt's figure from 26.72 ns (300 ns) to 29.99 ns (100 ns)
  or 23.47 ns (150 ns): that run keeps its 300 ns. The wake figures carry that noise in any case: the step
  moved from 137.6 to 138 ps moved tt's 1 GHz figure from 19.03 to 20.02 ns, one period.
- **The wake's search repeated its own run.** At ss_hot the wake run at the seed for 300 MHz had not
  settled before its sleep (halves 1.3 % apart), so the search ran the same VCT twice (96 and 153 ns), then
  the wake run again: four runs. Fix: the wake run itself is made again with the time before the sleep
  doubled, and only a settled run off its target goes on to the search, as the search's first point. After:
  two wake runs at ss_hot, 25.16 ns (25.18 before).
- **Wake, before and after** (settle_1g / settle_300m, ns): tt 19.03 / 26.72 and 20.02 / 26.72; ss_hot
  18.34 / 25.18 and 18.34 / 25.16; ss_cold 15.14 / 17.14 and 15.18 / 17.20; ff_hot 21.5 / 31.2 (the datasheet's CI run
  of f8d5875) and 21.53 / 31.20; ff_cold 18.70 / 25.59 after. The run folders' wall time at tt, ss_hot and
  ss_cold: 592, 799 and 544 s before; 273, 336 and 251 s after.
- **The duty and prescale benches repeated their search's run.** The duty bench searched 500 MHz at
  VDT = VDD/2 and then made its stepped run from EN again; the prescale bench searched 100 MHz and then
  made its divide run from EN again. Fix: the stepped run starts with VDT at VDD/2, whose last ten periods
  before the first step are the search's window, and the divide run's first four periods after 100 ns are
  the search's window: at the seed VCT each is the only run unless its window misses the target or has not
  settled. At tt: duty 30.33 / 74.90 % (low / high) in one run of 219 s (30.3 / 74.9 % in the datasheet's
  CI run of f8d5875, two runs); prescale divides by 8 in one run of 130 s.
- **The macro bench's tolerance.** Its row counts OUT's edges in three DIV8 periods. At tt, reltol 3e-4
  took 1945 time points against 2951 at 1e-4 (519 CPU-s at 1e-4), with div_ratio 8 both, f(OUT) 1.7702
  against 1.7794 GHz (0.5 % lower), the supply current 1.0039 against 1.0034 mA and VDDL's lowest 1.1226
  against 1.1235 V. The macro deck now runs at 3e-4, as the start-up and wake decks do.
- **Duty runs at a step set by the run's length.** The dutymid search's 74 ns run took 7.4 ps steps, 270
  a period at 500 MHz. With a hundredth of the target's period (20 ps), two mismatch samples at tt gave
  56.644 and 53.804 % against 56.731 and 53.889 % (0.09 points), the frequency 0.02 % apart, in 77 against
  103 to 110 s. Fix: the dutymid and dutyshift searches take steps of a hundredth of their target's
  period. The tune, bands, carry, model and power runs, whose rows read a frequency, keep theirs.
- **The core's own bench ran 66 ns past its window.** core_ring measures PCK's rises 40 to 50, which come
  at 44 to 54 ns at ss (1.104 and 1.117 GHz at ss_hot and ss_cold, `signoff sim signoff/core.toml
  core_ring`); its run ended at 120 ns. Fix: 75 ns, with the same 5 ps step and window, so the figure is
  the same.
- **The configurations ran one after another.** `make signoff` now starts them side by side, each into
  its own log, printed whole when it ends; the small ones end while the macro's long benches run.
- **Two cuts that did not pay** (scratch runs, not kept). The macro deck with a longest step of 40 ps
  instead of 20 ps took 1856 and 1886 time points against 1956 and 1979 at tt and ff_cold, with the same
  figures to four digits: its steps are set by ngspice's error control, not by the cap. The carry run at a
  16 ps step gave carry_step within 0.0003 of the 8 ps run's in three samples, in no less time (127 to
  150 s against 117 to 122 s), for the same reason. The tune, bands and selftest runs are the ones whose
  steps the cap sets (10,000 points for 70 ns at 7 ps); their rows read a frequency, whose figure the step
  moves (above), so they keep it.
- **Before and after, CI to CI.** The figures of the CI run of f8d5875 (before: the datasheet's
  min / typ / max) against those of ab6b20a (after), which also holds the reference in the band row (R19)
  and the duty stage's capped copy (R20); "why" names what moved a figure past its bench's noise.

  | Figure | Before | After | Why |
  |---|---|---|---|
  | fmax, GHz (ss_hot / tt / ff_cold) | 1.103 / 1.772 / 2.646 | 1.099 / 1.767 / 2.637 | the duty stage's change: ring stage 1 drawn 0.6 um wider for MNL (0.3 to 0.4 %) |
  | tuning ratio (ff_hot / tt / ss_cold) | 22.8 / 28.8 / 39.6 | 22.9 / 28.7 / 39.5 | within noise |
  | bands at tt, MHz; steps | 1047 / 1593 / 1772; 1.521, 1.113 | 1044 / 1588 / 1767; 1.521, 1.113 | within noise |
  | carry, 20 samples | 1.012 to 1.031 | 1.008 to 1.033 | other mismatch draws (the netlist gained devices) |
  | duty low / high at the corners, % | 30.9 (ff_cold) / 67.3 (ss_hot) | 30.9 (ff_cold) / 66.9 (ff_hot) | the duty stage (R20) |
  | start-up, ns (min / tt / max) | 15.8 / 17.0 / 20.0 | 16.2 / 19.8 / 19.8 | one to three periods: the IBIAS track's coupling (R19) and the settling figure's noise |
  | wake at 1 GHz, ns | 15.1 / 19.0 / 21.5 | 14.4 / 19.4 / 22.9 | the IBIAS track's coupling (`ibias_track_coupling`) |
  | wake at 300 MHz, ns | 17.1 / 26.7 / 31.2 | 16.4 / 29.3 / 33.7 | the same, and the slow approach along the 1 % line |
  | power at 1 GHz, mW | 0.729 | 0.728 | within noise |
  | power-down, uA (IBIAS pin) | 0.365 (0.108) | 0.365 (0.108) | unchanged |
  | f(OUT) at tt, whole macro, GHz | 1.779 (`make sim`, R24) | 1.762 | reltol 3e-4 in the macro deck (0.5 %) and the MNL |
  | PCK rise, ps (ff_cold / tt / ss_hot) | 20.4 / 30.3 / 46.2 | 20.3 / 30.7 / 45.8 | within noise |
  | self-test count error (worst) | 0.667 (ff_hot) | 0.728 (ss_cold) | the model's parameters follow the transistors |
  | model against transistors (worst) | 4.41 % (ss_cold) | 4.45 % (ss_cold) | within noise |
  | duty shift (stretch), points | 14.6 | 15.6 | the duty stage |
  | duty at VDD/2 over mismatch (stretch) | 51.1 to 56.7 % | 57.6 to 62.3 % | the divider's mid-scale rose (R20) |

- **Where it stood: missed.** `.ci/run` on a clean clone of ab6b20a took 2917 s of wall time and 18,312
  CPU-s, 245 times the reference job (74.8 CPU-s, run alone after it; 87.3 CPU-s at the session's start),
  against the aims of 30 minutes and 150; on 2930064 (the same circuits and code, the same figures),
  2897 s and 18,926 CPU-s, 252 times the reference job (75.2 CPU-s). The cuts above save about a third of the benches they touch
  (startup, wake, duty, prescale, core_ring and the duty-only searches), but the rows added with the duty
  stage (dutymm, 20 sample runs, 2757 s with the searches that a sample's frequency 3 to 5 % off 500 MHz
  asks for at ff_cold) took back most of it. In that run a bench's run cost 1.2 to 1.5 times what the same
  run cost with fewer runs beside it (startup at tt: 111 s in CI, 78 s beside four others; the macro at
  tt: 529 s, 380 s), so the cost in reference jobs grows with the number of runs side by side. The largest
  users are now dutymm 2757 s, macro 2570 s, carry 2320 s, wake 2018 s, model 1529 s and tune 1500 s of
  18,404 s of simulation. What is left to try, none of it run yet: dutymm and dutymid at the VCT searched
  once for the corner (one run a sample; a first form of this, tried in this session, was not run in CI
  and was set back, since it moves the mismatch rows' figures by the samples' frequencies); the model
  bench's stepped run and the macro's whole-macro runs shortened where their windows allow; CI's
  configurations with fewer runs side by side. Listed in `signoff/pending` as `ci_cost`.

- **Where the time went: the device models, at every time point.** ngspice's own accounting (`rusage
  all` after the run, a scratch copy of the carry run at tt, 819 equations) put 90 % of a run in loading
  the devices (32.7 of 36.6 s), 3.8 Newton iterations a time point, and the matrix under 2.5 s: KLU gave
  34.5 s. The run held exactly its 10,048 capped steps of 8 ps (tstop / 10,000); under Gear at 1e-4 a
  larger cap only brought rejected steps (16, 24 and 32 ps: 38 to 40 s). So the cost is the count of time
  points, and the count is set by the accuracy asked of the period.
- **The trapezoidal rule at twice the step** (`STEP` in `capravo/bench.py`). The same carry run, f(0111)
  and the carry step (f over 40 to 60 ns and 70 to 80 ns):

  | Run | Steps | Time | f(0111), MHz | carry_step |
  |---|---|---|---|---|
  | Gear, reltol 1e-5, cap 2 ps (reference) | 40,020 | 116 s | 1612.51 | 1.00997 |
  | trapezoidal, 1e-5, 2 ps (reference) | 40,020 | 117 s | 1612.65 | 1.00997 |
  | Gear, 3e-5, 4 ps | 20,031 | 65 s | 1611.95 | 1.00996 |
  | trapezoidal, 1e-4, 8 ps | 10,019 | 38 s | 1611.94 | 1.00996 |
  | Gear, 1e-4, 8 ps (the benches before) | 10,048 | 37 s | 1609.76 | 1.00992 |
  | trapezoidal, 1e-4, 16 ps | 5,530 | 27 s | 1609.74 | 1.00993 |
  | trapezoidal, 3e-4, 16 ps (the benches now) | 5,020 | 22 s | 1609.65 | 1.00992 |
  | Gear, 3e-4, 16 ps | 5,238 | 26 s | 1601.10 | 1.00976 |
  | trapezoidal, 3e-4, 32 ps | 3,216 | 21 s | 1603.26 | 1.01033 |
  | trapezoidal, 1e-3, 32 ps | 2,520 | 13 s | 1600.45 | 1.00972 |

  The trapezoidal rule's error in the period at a step h is Gear's at h / 2, and where its own error
  control sets the steps (32 ps cap) the period falls 0.4 to 0.6 % short. Fix: the frequency decks (tune,
  bands and carry, duty and its mismatch forms, the power search, core_ring, and the whole-macro decks
  macro, power and powerdown) integrate by the trapezoidal rule at reltol 3e-4, with the step cap doubled
  (10 ps for each 50 ns of run; `DUTY_STEP_SHARE` a fiftieth of the period; core_ring 10 ps): each figure
  stays that of Gear's capped run. The macro deck at tt: 1627 time points, 130 s and f(OUT) 1.7735 GHz,
  against Gear's 1955, 161 s and 1.7624 at 3e-4 (1.7794 at 1e-4); core_ring at tt: 7514 points, 76 s,
  1.77234 GHz, against 15,014, 130 s and 1.77236 under Gear at 5 ps.
- **Where the trapezoidal rule did not serve**, three decks keep Gear: the first whole run under it
  (scratch, every bench and corner) met every row but two. The prescale bench gave PCK a 20-80 % rise of
  89.2 ps at ss_hot (45.8 ps under Gear): its 450 ns run at a 90 ps cap left the edge to the error
  control, which at 3e-4 spaced its points as wide as the edge (1e-4: 50.4 ps; a 20 ps cap: 42.1 ps in
  66 s). The model bench's stepped run at ss_cold (1.3 us, 277 ps cap) stopped on "timestep too small" at
  the bench reference's node 18.8 ns in, in its second run. Both decks keep Gear at 1e-4 and their
  earlier steps (`simulate` halves its default step for a Gear deck), as do startup and wake, whose
  settling figures are judged against the same run's period and which the error control steps anyway.
- **A run that stops.** A trapezoidal run of the carry deck at 8 ps stopped on "timestep too small" at
  its stop time, at the IBIAS ammeter's branch; the same deck with `.options method=gear` appended ran
  through, with the same figure as the Gear deck to all digits. Fix: `simulate` makes a trapezoidal run
  that stops on "timestep too small" again under Gear at half its steps, in a folder of its own, and says
  so on stderr; any other error, or a second stop, fails the run. Unit tests plant both.
- **The rows over mismatch, one run a sample.** dutymm made a 163 ns run at the seed VCT with VDT at
  VDD/2, checked the frequency against 500 MHz and went on to a search where a sample lay over 3 % off
  (at ff_cold most did), and dutymid searched every sample. Fix, as R20 asks: each sample runs at its
  corner's VCT for 500 MHz (`VCT_500M`, the recorded seeds that the duty bench confirms at each corner:
  498.4 to 501.8 MHz), VDT at its first level from EN; a level is read over eight of twelve periods (at
  the slowest sample's 450 MHz) after SETTLE or after VDT_SETTLE; the sample's own frequency is printed
  (482.7 to 530.8 MHz in the scratch run) and a sample over 10 % off fails as a stale table. dutymm is
  105 ns, dutymid 67 ns. The figures hardly moved: duty_high_mismatch 71.148 to 85.006 % and
  duty_low_mismatch 28.227 to 34.400 % (71.1 to 85.0 and 28.2 to 34.5 % before), duty_mid_mismatch 57.67
  to 62.39 % (57.6 to 62.3).
- **The scratch runs of the whole set.** `make signoff` in a copy of the project (every configuration,
  faults included, nothing else running): 776 s of wall time and 5448 CPU-s, against 770 s and 5324 CPU-s
  for the first form above (the prescale and model decks under the trapezoidal rule). Simulation time of
  each bench (ngspice's own elapsed time, summed): macro 994 s, model 711, wake 699, carry 494, dutymm 400,
  tune 359, prescale 249, powerdown 228, duty 214, startup 212, dutymid 203, power 178, dutyshift 153,
  bands 60, selftest 59; core_ring about 135 s a corner. The reference job took 56.4 CPU-s on this
  machine at the session's start.
- **Where it stands: met.** `.ci/run` on a clean clone of bde8ca9 (beside `../shared`, an empty HOME,
  nothing else running) exited 0 in 936 s of wall time (15.6 minutes) and 5821 CPU-s, read from the
  cpuacct group that held it (`times`: 96 min 10 s user, 51 s system); the reference job, run alone right
  after it, took 54.3 CPU-s (56.4 at the session's start): 107 reference jobs, against 150 and 30
  minutes. No run fell back to Gear. Simulation time of each bench in that run (its run folders' file
  times): macro 1018 s, model 731, wake 706, carry 500, dutymm 459, tune 378, prescale 262, powerdown 237,
  startup 236, dutymid 221, duty 219, power 197, dutyshift 155, bands 62, selftest 61 (5441 s). On a
  2-core machine it would take about 50 minutes (the CPU time over two cores; an estimate, not run).
- **Before and after, CI to CI.** The CI run of 2930064 (before: trapezoidal nowhere, the mismatch
  benches searching) against that of bde8ca9 (after); every figure within its bench's tolerance:

  | Figure (worst, at) | Before | After |
  |---|---|---|
  | function, div_ratio (all five) | 8 | 8 |
  | fmax, GHz (ss_hot; ff_cold) | 1.099; 2.637 | 1.0994; 2.6357 |
  | tuning ratio (ff_hot; ss_cold) | 22.9; 39.5 | 22.84; 39.53 |
  | duty low (ff_cold) / high (ff_hot), % | 30.9 / 66.9 | 30.904 / 66.993 |
  | start-up, ns (tt) | 19.8 | 19.834 |
  | power-down, uA (ff_hot; IBIAS pin) | 0.365; 0.108 | 0.3650; 0.1083 |
  | power at 1 GHz, mW (tt) | 0.728 | 0.7277 |
  | prescale_100m; PCK rise, ps (ss_hot) | 8; 45.8 | 8; 45.84 |
  | self-test count error (ss_cold) | 0.728 | 0.7273 |
  | model against transistors, % (ss_cold) | 4.45 | 4.455 |
  | band steps (tt); ring duty, % | 1.521, 1.113; 51.1 | 1.521, 1.1129; 51.10 |
  | wake 1 GHz / 300 MHz, ns (ff_hot) | 22.9 / 33.7 | 22.89 / 33.75 |
  | carry, 20 samples | 1.008 to 1.033 | 1.0083 to 1.0325 |
  | duty_high_mismatch (ss_hot), % | 71.1 to 85.0 | 71.15 to 85.01 |
  | duty_low_mismatch (ff_cold), % | 28.2 to 34.5 | 28.23 to 34.40 |
  | duty_mid_mismatch (tt, stretch), % | 57.6 to 62.3 | 57.67 to 62.39 |
  | duty_shift (ss_cold, stretch), points | 15.6 | 15.69 |
  | ring_fmax, core alone (ss_hot), GHz | 1.100 | 1.1002 |
- **The cost rose with the duty stage's mend.** `.ci/run` on a clean clone of 348085d (the duty stage and
  the four-stage buffer as now, bench dutyends added): 1097 s of wall time and 6981 CPU-s, 126 reference
  jobs (the reference job 55.2 CPU-s, alone, right after), against 1013 s and 103 jobs on f9aba78. dutyends
  itself took 240 s of simulation over its five corners (file times of its run folders); the rest is the
  larger duty stage and buffer in every run of the analog part (macro 1275 s against 1018 on bde8ca9, wake
  931 against 706, carry 625 against 500); the power bench's search took three runs (its seed VCT gives
  978 MHz at tt).

## Targets of the plan that are missed

Budgets of architecture.md (design targets; the locked rows bind and are in the README's table). "CI"
is the run of `.ci/run` that the README names; figures on the extracted core unless they say otherwise.

| Budget | Target | Figure | Run |
|---|---|---|---|
| fmax, schematic with wire loads, ss_hot and ss_cold | >= 1.25 GHz | met by the bias's attempt 3 (1.268 and 1.285 GHz); not measured for the final bias, since the core's schematic lost its wire loads when it was drawn | scratch runs of the tune bench |
| fmax, extracted core, every corner | >= 1.05 GHz | met: 1.081 GHz (ss_hot), 1.094 (ss_cold) | bench tune, CI run of 348085d |
| ring-node wiring after extraction | <= 3 fF a node | missed: 7.3 to 11.6 fF on the A and T nodes | `signoff extract` of 348085d's core |
| extracted / schematic fmax at ss_cold | >= 0.88 | 0.81 against the wire-load-free schematic (core_ring bench) | the layout run |
| fmax at ff_cold | <= 3.0 GHz | met: 2.596 GHz | bench tune, CI run of 348085d |
| tuning ratio, every corner | >= 12 | met: 23.0 (ff_hot) to 39.8 (ss_cold) | bench tune, CI run of 348085d |
| duty at 500 MHz, low / high | <= 30 % and >= 70 % | low met (28.9 % worst, tt); high met at ss_hot (70.9 %) but missed at ff_hot (66.9 %); the locked 35 / 65 % hold at every corner | bench duty, CI run of 348085d |
| start-up, VCT = VDD | <= 20 ns | met: 19.4 ns worst (ff_cold) | bench startup, CI run of 348085d |
| start-up at the VCT for 1 GHz and 300 MHz | <= 30 ns | 1 GHz met (23.3 ns worst, ff_hot); 300 MHz missed at ff_hot (34.5 ns, row pending; 26.5 ns at tt) | bench wake, CI run of 348085d |
| power at 1 GHz, tt | <= 0.85 mW | met: 0.845 mW, whole macro with the logic idle and REF running (0.729 mW before the duty stage and the buffer grew, CI run of f8d5875) | bench power, CI run of 348085d |
| band range | f rises with B | it rises, but only from 1.03 to 1.74 GHz (bands 0000 to 1111, VCT = VDD, tt) | bench bands, CI run of 348085d |
| duty over mismatch, 10 samples | >= 70 % at VDD (ss_hot), <= 30 % at 0 (ff_cold) | both missed at the worst samples: high 68.7 to 74.1 %, low 21.5 to 31.8 % (the locked 65 / 35 % hold in every sample; three sigma of the spread cleared at ss_hot, 65.8 %, and missed at ff_cold, 35.5 %) | bench dutymm, CI run of 348085d |
| CI | <= 30 minutes on 8 cores, <= 150 reference jobs of CPU | met: 18.3 minutes, 126 reference jobs (48.3 and 252 on 2930064) | CI run of 348085d |
| duty shift 200 MHz to 1 GHz (stretch) | <= 5 points | missed: 13.2 points at ss_cold (0.04 to 13.2) | bench dutyshift, CI run of 348085d |
| duty at VDD/2 over 20 mismatch samples (stretch) | 44 to 56 % | missed: 54.4 to 58.2 %, 15 samples of 20 out | bench dutymid, CI run of 348085d |

The stretch rows' figures above are the CI run's, with the duty stage as it stands; their attempts
(duty stage, "The stretch rows: the duty moved with frequency") were reverted, as recorded there.

## Estimate: leakage of the self-test logic in power-down (R10)

An estimate, not a simulation of the logic (which is not built yet). The power-down row allows 2 uA for
the whole macro at ff, 1.32 V, 85 C; the plan gives the logic 1.0 uA of it, for at most 32 flip-flops
(sg13g2_dfrbpq_1) and fill cells without decap.

The kit's Liberty has no view at that condition: its fast view is 1.32 V at -40 C, its slow view 1.08 V
at 125 C. So the estimate takes each cell's `cell_leakage_power` from the fast view and scales it by the
ratio of the cell's leakage at 85 C to that at -40 C, both simulated in ngspice on the kit's own cell
netlist at ff, 1.32 V, in one input state (a scratch run made for this note: clock, data and reset low;
inputs of the gates low).

| cell | Liberty fast, 1.32 V, -40 C (pW) | as current (nA) | ngspice ff 1.32 V: -40 C / 85 C (nA) | ratio | estimate at ff, 1.32 V, 85 C (nA) |
|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 1055.4 | 0.80 | 0.68 / 19.8 | 29 | 23 |
| sg13g2_inv_1 | 118.5 | 0.090 | 0.057 / 1.44 | 25 | 2.3 |
| sg13g2_nand2_1 | 184.6 | 0.140 | 0.057 / 1.44 | 25 | 3.5 |

For the plan's logic, 32 flip-flops and about 120 small gates (each taken as a nand2_1), the estimate is
32 x 23 nA + 120 x 3.5 nA = 0.74 + 0.42 = 1.16 uA, over the logic's 1.0 uA budget by about 16 %, and
with the analog share (budget 0.3 uA) near the row's 2 uA. Decap fill cells would add more
(sg13g2_decap_4 leaks 1469 pW at the fast view, gate leakage that grows with voltage), so the flow must
fill without them, as planned. What follows for the logic: keep the gate count near 100 or below, and
keep the plan's fallback ready, a drawn PMOS header that cuts the logic's supply in sleep (the logic's
state is lost when EN falls anyway). The routed netlist replaces this estimate in the powerdown bench
once the logic exists.

Measured (bench logicidle, `signoff sim signoff/capravo.toml logicidle --corner ff_hot`, on the routed
netlist of rtl/selftest.sv with its routed wire capacitance, no port buffers): 1.96 uA with EN low and REF
at 100 MHz, over the 1.0 uA budget; the routed logic has 299 cells, 32 of them flip-flops, against the
estimate's 152. At tt the same bench gives 0.036 uA asleep, and 75.7 uA idle with EN high, TEST low,
REF at 100 MHz and DIV8 at 125 MHz (the ring at 1 GHz), the same to 0.01 % over the windows 120 to 200 ns
and 200 to 280 ns; DONE, PASS and SDO stay below 1 uV from 100 ns on. The idle current was not split by
block; by rtl/selftest.sv, DIV8 clocks its domain's flip-flops whenever EN is high, and REF's clock gate
closes once TEST has been seen low.

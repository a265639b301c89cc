Capravo design review
=====================

The faults that the reviews of the plan and of the first cut found, each with its fix (or the reason for
none) and the test or run that covers it. R1 to R12: the first review of the plan; S1 to S3: a second
reading of the plan; R13 to R18: a review of the first cut as built; R19 to R24: a review of the macro as
built through the logic, the model and the datasheet, and of the plan for drawing the whole macro.
Severity: high, the specification or a locked row fails without the fix; medium, a budget or a use case
fails; low, a record or a margin. Figures name their run; "schematic" is transistors with estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 33 28

   * - Case
     - Fault
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - R1
     - REF clocks the self-test logic in sleep and idle
     - high
     - logic: REF through one gate with EN, one clock gate behind it on TEST, SHIFT or busy; in sleep the
       logic's supply is cut as well (R10)
     - powerdown and power benches on the whole macro, the routed logic in the top and REF at 100 MHz
       (benches/whole.inc); rows powerdown_current (ff_hot) and power (tt, test mode idle); the rtl
       bench's R1 checks (no gated REF edge in idle or sleep); 0.365 uA and 0.729 mW in the CI run of
       f8d5875 (README)
   * - R2
     - live paths in sleep; floating ring nodes; a clamp on OUT
     - high
     - bias: EN switch in the V-to-I leg; core: every ring node held at a rail, the duty node driven to
       a rail; outbuf: NAND with EN first, OUT never clamped
     - bench powerdown (ring running, EN falls mid-cycle, VCT = VDD, VDT = VDD/2, B = 1111, current
       averaged 0.5 to 0.6 us after); row powerdown_current
   * - R3
     - VBN discharged in sleep slows wake-up
     - medium
     - replaced by S3 (IBIAS gated by EN); the VBN line is kept small so that it settles within the
       start-up budget
     - bench startup from a settled sleep at every corner; row startup
   * - R4
     - bottom starvers without banded bias
     - high
     - PMOS mirror leg from the sum diode into an NMOS diode biases the bottom starvers
     - bench bands at tt; rows band_step_low, band_step_high, ring_duty
   * - R5
     - VCTB a high-impedance node under switching gates
     - medium
     - kit MIM capacitor on VCTB
     - bench tune prints the VCTB ripple at VCT = VDD and 0.3 V
   * - R6
     - the duty stage can't both reach 35/65 % and keep toggling
     - high
     - the VDT inverter a matched copy of the signal inverter; VDT squeezed by kit resistors; input on
       the TG node T1
     - bench duty: five VDT levels in one run, no value if any sticks; rows duty_low, duty_high
   * - R7
     - slow PCK edges at 100 MHz
     - high
     - PCK chain from a starved-inverter output, dummies on the other stages
     - bench prescale with the core's own PCK at 100 MHz; rows prescale_100m, pck_edge
   * - R8
     - fmin spreads by 10^3 across corners; fixed stop times fail
     - high
     - a floor pair beside each TG bounds fmin; runs stop on counted periods; the model's TG law is the
       EKV channel conductance, weak to strong inversion, with the floor pair's conductance beside it
     - bench tune at every corner; row tuning_ratio; bench model (the TG law fitted on four grid points
       from 0.3 V to VDD and a fifth frequency where the TG turns on, checked on three; row
       model_agreement: 0.32 to 4.41 %, worst at ss_cold, met at the five corners; runs of
       ``signoff sim`` on commit 73e4e4a, extracted core)
   * - R9
     - fmax floor set at the wrong corner
     - high
     - starving current sized at 1.32 V; ff_cold under 3.0 GHz
     - bench tune at every corner; row fmax
   * - R10
     - the logic's leakage could take the power-down row
     - medium
     - at most 32 flip-flops (32, dfrbpq_1), no decap fill; the routed logic still leaked 1.96 uA at
       ff_hot (bench logicidle), so the fallback: a PMOS header cuts its supply in sleep
       (spice/logicsw.sp, doc/design-notes.md)
     - bench powerdown on the whole macro with the routed logic and its switch, REF running; row
       powerdown_current at ff_hot: 0.365 uA (0.108 uA of it into IBIAS) in the CI run of f8d5875, against
       0.289 uA for the analog part alone (CI run of c440c0b)
   * - R11
     - the self-test handshake breaks with a slow, stopped or reset DIV8
     - high
     - four-phase req/ack, synchronised resets, a time-out that never samples the count
     - rtl bench (``make rtl``, row logic_bench): cases ``stopped`` (IBIAS low: DONE, PASS low, no
       count), ``stop_mid_window`` (time-out), ``stale_ack``, ``too_slow_150khz``, ``rst_mid_window``,
       ``en_mid_window``, ``test_held``, ``back_to_back_3``, ``saturation_420mhz``; 0 failures of 1081
       checks (``make rtl`` at commit 928a6a6)
   * - R12
     - CI past 40 minutes
     - medium
     - searches on the analog blocks, secant on log f in at most four runs; runs stop on counts; the
       model fitted in one run on four grid points and, unlike the plan, a fifth frequency half a grid
       step above 0.3 V (four can't pin the TG's slope factor: doc/design-notes.md), checked on three
     - CI's time in the README; the model bench's time in the line for R16
   * - S1
     - the REF-timed window gating DIV8 directly can cut a pulse and corrupt the count
     - high
     - the window synchronised into the DIV8 domain as the counter's enable; DIV8 runs from before req
       until ack falls
     - rtl bench cases ``s1_edge_-50ps`` to ``s1_edge_50ps`` (the window closing within 50 ps of a DIV8
       edge, count within 1); 0 failures (``make rtl`` at commit 928a6a6)
   * - S2
     - the REF clock stops before TEST low is seen; a second test returns the first result
     - high
     - busy held until the REF domain has sampled TEST low
     - rtl bench case ``s2_second`` (two tests at VCT 1.2 and 0.4 V with no SHIFT between them, TEST low for
       one REF cycle between them; the second count is the second frequency's); 0 failures (``make rtl``
       at commit 928a6a6)
   * - S3
     - the macro sank IBIAS in sleep, which the power-down figure left out
     - high
     - the IBIAS path gated by EN; the power-down figure counts the pin with VDD
     - bench powerdown; rows powerdown_current and sleep_ibias_pin
   * - R13
     - extraction likely takes fmax under 1.0 GHz at ss
     - high
     - bias: VCTB generator with a diode pair, near VSS at VCT = VDD at ss (TG PMOS fully on); schematic
       fmax 1.268 GHz (ss_cold) and 1.285 GHz (ss_hot) with that generator's first form, over the 1.25 GHz
       budget; the form kept (duty rows, doc/design-notes.md) gives less; the core drawn with the ring
       first, its A and T nets 7.3 to 11 fF of wiring (budget 3 fF, missed: the devices' own metal is 3 to
       3.5 fF)
     - row fmax on the extracted core at every corner (bench tune); the wiring and the extracted-to-schematic
       ratio in doc/design-notes.md
   * - R14
     - start-up meets 30 ns only at VCT = VDD
     - high
     - bias: EN switches at both ends of the VCTB generator, no pull-up; the MIM holds VCTB through sleep
     - bench wake (1 us sleep, settling against the period 300 ns after wake); rows startup_1g (21.5 ns
       worst, met) and startup_300m (31.2 ns at ff_hot, pending, recorded as out of reach: the bench
       reference's own recovery, R15; doc/attempts/startup_300m-3.md) at every corner, extracted core,
       CI run of c440c0b
   * - R15
     - the open IBIAS pin in sleep disturbs a shared reference
     - medium
     - none in the macro (keeping the pin at its voltage would cost the 20 uA that the power-down row
       counts): the datasheet asks for one reference branch per macro
     - bench sharedref (``make sweep-sharedref``, outside CI): two macros on one mirror bank, A sleeps
       200 ns and wakes while B runs near 1 GHz; B's single periods move by up to 2.1 % (tt) and 2.5 %
       (ff_hot) within 20 ns of A's sleep and of its wake, and by at most 0.2 % (tt) and 0.4 % (ff_hot)
       50 to 60 ns after (extracted core, ``make sweep-sharedref`` on the files of commit 58afd52, recorded
       in doc/datasheet.md); bench wake prints the pin current's excess 10 ns after wake (``ibias_excess_*_pct``), which sets
       the tail of startup_300m at ff_hot (scratch runs in doc/attempts/startup_300m-3.md)
   * - R16
     - CI would pass 30 minutes once extraction, the model and the logic land
     - medium
     - VDT stepped in one run; a stopped ring's run ends at its first empty window; VCTB held in sleep;
       the model fitted from one run with VCT stepped up its grid, and VDT, EN and the band stepped in
       the same run
     - CI's wall and CPU time in the README: 25 min 16 s on 8 cores, 150.9 CPU-minutes (0.9 over the aim);
       bench model: one transistor run of 0.49 to 1.29 us a corner (26,100 to 29,600 time points), 172 to 205 s of CPU a corner
       and 23 to 33 s for bench selftest (``signoff sim`` runs of commit 73e4e4a, one corner at a time with other
       runs on the machine; at tt, 131 s on a quieter machine for the run before
       its fifth-frequency level was added)
   * - R17
     - (wrong) the fastest ring would be fast process at 1.08 V
     - none
     - none: a run of the tune bench at ff, 1.08 V, -40 C gave 1.84 GHz against 2.77 GHz at ff_cold;
       the stack, not the starving current, sets fmax at 1.08 V
     - that run, recorded in the review
   * - R18
     - a lower copy ratio would widen the bands and take fmax at ss under the limit
     - medium
     - none: the change was dropped; the band range stays compressed and listed
     - the 16-band sweep (doc/sweeps.md); pending ``band_range``
   * - R19
     - the IBIAS diode sat in the undrawn bias block, apart from the band array that copies it
     - medium
     - the diode's eight fingers in the core's band row, common centroid with the units and the dummies
       (26 slots at 3.3 um), its EN switch and the VBN pull-down beside the bias devices, the switch's
       PMOS out of the NMOS row; the core gains port IBIAS and gives VBN to the bias block's floor
     - ``signoff run signoff/core.toml`` (DRC, LVS, extraction, ring_fmax at five corners, the fault
       array_unit_open): SIGNOFF PASS; the row's order in doc/core-layout.png; the macro's benches on
       the extracted core within their tolerance of the CI run of f8d5875 except wake and start-up
       settling, which the IBIAS track's coupling moves (design notes; pending
       ``ibias_track_coupling``)
   * - R20
     - duty_high fails over mismatch at ss_hot, and duty_low sits 1.1 points from its limit at ff_cold
     - high
     - the duty stage's copy pulls down through MNL (5.81u/0.26u), a mirror of the starvers' NMOS diode,
       so its pull-down is capped near 2.9 times the band current at every corner; the divider at
       VDTS = 0.75 VDT + 0.12 VDD (0.12 to 0.87 VDD); the attempts in doc/design-notes.md (duty stage)
     - rows duty_high_mismatch (ss_hot) and duty_low_mismatch (ff_cold), 10 fixed-seed samples each, bench
       dutymm: 68.7 to 74.1 % and 21.5 to 31.8 % in the CI run of 348085d, both met; three sigma of the
       spread cleared at ss_hot (65.8 %), missed at ff_cold (35.5 %; pending ``duty_three_sigma``), the
       plan's 70 % and 30 % missed at the worst samples; the top is lowest at ff_hot (66.9 % at the
       corner; over mismatch outside CI 64.8 to 68.8 %, pending ``duty_high_ff_hot``)
   * - R21
     - CI costs about twice what a two-core machine can land
     - high
     - runs that repeated another's simulation made once (duty, prescale, wake); start-up judged against
       the period 100 ns on where the period 300 ns on gave the same figures (startup, wake at 1 GHz);
       the wake's sleep at steps of up to 1 ns; core_ring's run ended after its window; the
       configurations side by side; then the frequency decks under the trapezoidal rule at twice the
       step that Gear's second order needs for the same figure (a run that stops made again under Gear
       at half the step), and the rows over mismatch one run a sample at the corner's VCT for 500 MHz
       (doc/design-notes.md, "CI's cost")
     - met: ``.ci/run`` on a clean clone of bde8ca9 took 15.6 minutes and 5821 CPU-s, 107 times the
       reference job (54.3 CPU-s, alone, same session), every row within its bench's tolerance of the CI
       run of 2930064 (48.3 minutes, 252 reference jobs; the table of before and after in the design
       notes; README)
   * - R22
     - the top's assembly merges the blocks' cells
     - high
     - every block script writes its GDS through ``layout/draw.py``'s ``save``, which makes the kit's
       PCell variants static and names every cell but the top BLOCK_...; it fails where two cells share a
       name after the prefix. Planned with the top: the top script fails where two inputs share a cell
       name other than the kit's standard cells
     - the five block configurations' DRC and LVS (SIGNOFF PASS each, CI run of 996f092); the core's
       shapes the same on every layer after the change, and its extracted netlist the same byte for byte;
       the top's DRC and LVS not built yet (pending ``whole_macro_layout``)
   * - R23
     - the top's LVS schematic would hold ideal capacitors
     - high
     - ``capravo.sp`` wires the blocks only; the inter-block loads are in ``benches/wires.inc``, which each
       deck places on the nets inside its instance of the top by their flattened names; the logic's
       netlist is also written cells only (``build/flow/selftest_lvs.sp``)
     - the macro's figures the same to every digit (CI runs of 996f092 and 6af8ba9); a short run with
       100 fF on PCK from either place gave the same figures; the top's LVS, R23's own test, is not run
       yet (pending ``whole_macro_layout``)
   * - R24
     - the main job fails in a fresh clone
     - medium
     - ``make sim`` depends on ``make build`` (the core's layout and extraction, the logic's flow)
     - ``make sim`` in a fresh clone of e5722b8: 347 s of wall time, the build then the whole macro at tt
       (div_ratio 8, f(OUT) 1.762 GHz); the README's commands with their times
   * - D1
     - OUT stuck at a rail at the VDT ends above 500 MHz
     - high
     - stronger duty pair and restoring inverter, four-stage buffer, VCT follower on VDTS
     - row duty_ends_full_swing (dutyends): no missed period, five corners, CI run of 348085d

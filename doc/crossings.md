# Capravo: crossings outside the corners (outside CI)

`make crossings` runs each block's shortest bench at conditions that the locked corners do not reach
(`sweeps/crossings.toml`, which adds three corners to the macro's configuration):

- ff_hot_lowv: fast process, 85 C, 1.08 V, bcs passives;
- ss_cold_bcs: slow transistors with the fast (bcs) resistors and capacitors, 1.08 V, -40 C;
- ff_cold_wcs: fast transistors with the slow (wcs) resistors and capacitors, 1.32 V, -40 C.

Slow process, cold and low supply is the locked corner ss_cold, and fast process, cold and high supply is
ff_cold; the benches that CI runs at tt only (bands) ran there too. Every figure below is from one run
of `make crossings` on 2026-12-25 on commit 22814c4 (its circuits and layout are those of the README's CI run), on the extracted
core with the other blocks schematic. A figure that misses a row's limit is marked; the rows bind only
at their own corners.

| Bench: figure | Limit (its row) | ff_hot_lowv | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|
| macro: div_ratio | 7.99 to 8.01 | 8 | 8 | 8 |
| tune: fmax_ghz | >= 1.0 | 1.745 | 1.098 | 2.686 |
| tune: ratio | >= 8 (budget 12) | 14.5 | 43.2 | 28.8 |
| duty: low_pct | <= 35 | 24.3 | 29.7 | 30.5 |
| duty: high_pct | >= 65 | 69.9 | 66.0 | 93.2 |
| startup: settle_ns | <= 30 | 18.4 | 15.0 | 17.6 |
| bands: step_low | >= 1.1 | 1.371 | 1.874 | 1.902 |
| bands: step_high | >= 1.1 | 1.096, missed | 1.142 | 1.093, missed |
| bands: ring_duty_pct | 45 to 55 | 51.1 | 51.3 | 50.9 |

Bands at the locked corners that CI runs at tt only: ss_cold: step_low 1.764, step_high 1.136, ring duty 51.2 %; ff_cold: step_low 1.782, step_high 1.112, ring duty 50.9 %.

What the run shows:
- Every block works at the three crossings: the macro divides by 8, the ring starts within 18.4 ns, and
  the duty stage toggles at every VDT level.
- The duty rows have little margin at the crossings: 66.0 % at the top of the sweep with slow
  transistors and fast passives, and 93.2 % at ff_cold_wcs, near the point where the output stops
  toggling.
- band_step_high (f(1111) / f(0111), its row at tt only) is 1.096 at ff_hot_lowv and 1.093 at
  ff_cold_wcs against 1.1: the compressed band range (`band_range` in `signoff/pending`) reaches that
  row's limit at the fast crossings.
- The row is not added for any corner here. The band range and the duty stage's margin stay listed
  in `signoff/pending`.

Power-down (VDD plus the IBIAS pin, EN low, averaged 2.0 to 2.5 us after EN fell): 0.255 uA at
ff_hot_lowv (IBIAS pin 0.098 uA) and 0.0056 uA at ff_cold_wcs, against the row's 2 uA and the project's
0.2 uA for the pin. This step ran alone after the first run of the target stopped at the bands' miss
(the target now goes on past a miss).

## The whole macro with the self-test logic

The macro and powerdown benches hold the whole macro since the logic joined the top (the routed logic
behind its switch, REF running, the test mode idle). Their step of `make crossings` ran again on
2026-12-26 on the files of commit f8d5875 (`signoff sim sweeps/crossings.toml macro` and `powerdown`
at these corners):

| Bench: figure | Limit (its row) | ff_hot_lowv | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|
| macro: div_ratio | 7.99 to 8.01 | 8 | 8 | 8 |
| macro: enl_rise_ns (the logic's EN after EN) | | 3.67 | 4.12 | 2.42 |
| macro: vddl_min_v (VDDL's lowest while DIV8 runs) | | 0.990 (8.4 % under VDD) | 1.009 (6.6 %) | 1.225 (7.2 %) |
| powerdown: idd_ua (VDD plus IBIAS pin) | <= 2 | 0.319 | not run | 0.013 |
| powerdown: iibias_ua | <= 0.2 | 0.098 | not run | 0.0003 |

The logic wakes at every crossing and the macro divides by 8. VDDL's dip at the DIV8 edges is largest
at ff_hot_lowv, 8.4 % against 7.4 % at the locked corners (`logic_supply_drop` in `signoff/pending`).

# Capravo: longer sweeps (outside CI)

Recorded results of the make targets that CI does not run. Both are schematic (transistors with
estimated wire loads), at the typical corner (tt, 1.2 V, 27 C), from runs of 2026-12-25 on the first cut
(its first bias block, the core not yet drawn). Neither was run again after the bias block changed and
the core was drawn, so they describe the first cut, not the macro as it stands. Failures are recorded
here too; neither sweep failed.

## make sweep-bands: f against the band, VCT = VDD (bench bands16)

| B | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| f (MHz) | 1141.7 | 1377.3 | 1437.7 | 1486.2 | 1537.6 | 1588.3 | 1634.8 | 1676.3 |

| B | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| f (MHz) | 1712.5 | 1744.2 | 1771.9 | 1796.3 | 1817.8 | 1837.0 | 1854.2 | 1869.8 |

f rises at every step of B, but over a range of only 1.64 (1.14 to 1.87 GHz): the rail capacitors that
keep band 0000 oscillating at the fast corners make each starved stage conduct all cycle, and the ring's
transmission gates and inverters, not the band current, set most of fmax at VCT = VDD
(doc/design-notes.md; `band_range` in signoff/pending). Band 0000 needed a longer run before its period
settled (-21 % drift across the first window).

## make sweep-vct: f against VCT, top band (bench vctcurve)

| VCT (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| f (MHz) | 76.1 | 111.4 | 250.4 | 505.9 | 819.8 | 1116.9 | 1358.4 | 1555.4 | 1721.0 | 1866.6 |

f rises monotonically over the whole specified range; the ratio fmax/fmin is 24.5. Below about 0.45 V
the floor pairs beside the transmission gates set f (76 MHz at 0.3 V); above it the gates tune. The
sweep took about 32 minutes on one core, because each point's run was sized for 20 MHz; the sweep now sizes
each run from the point below it (not re-run since).

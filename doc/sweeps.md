# Capravo: longer sweeps (outside CI)

Recorded results of the make targets that CI does not run, at the typical corner (tt, 1.2 V, 27 C).
Failures are recorded here too; none of these sweeps failed.

## make sweep-bands: f against the band, VCT = VDD (bench bands16)

Extracted core, run of 2026-12-26 on the files of commit 58afd52 (`make sweep-bands`, 7 min 37 s on
one core); band 0000's window starts after BAND0_SETTLE, as in the bands bench.

| B | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| f (MHz) | 1047.4 | 1314.3 | 1379.1 | 1423.5 | 1468.5 | 1513.2 | 1555.1 | 1592.7 |

| B | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| f (MHz) | 1626.0 | 1655.2 | 1680.9 | 1703.5 | 1723.7 | 1741.6 | 1757.7 | 1772.3 |

f rises at every step of B, but over a range of only 1.69 (1.05 to 1.77 GHz): the rail capacitors that
keep band 0000 oscillating at the fast corners make each starved stage conduct all cycle, and the ring's
transmission gates and inverters, not the band current, set most of fmax at VCT = VDD
(doc/design-notes.md; `band_range` in signoff/pending). The step from 0000 to 0001 (1.25) is the largest;
from 0111 to 1000, the major carry, it is 1.021.

The first run of this sweep (2026-12-25, the first cut, schematic, before the bias block changed and the
core was drawn) gave 1141.7 MHz at 0000 to 1869.8 MHz at 1111.

## make sweep-vct: f against VCT, top band (bench vctcurve)

Extracted core, run of 2026-12-26 on the files of commit 5f21a3a (`make sweep-vct`, 4 min 36 s on one
core; each run sized from the point below it).

| VCT (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| f (MHz) | 61.6 | 97.6 | 241.5 | 520.8 | 836.3 | 1108.1 | 1325.6 | 1502.2 | 1650.6 | 1779.6 |

f rises monotonically over the whole specified range; the ratio fmax/fmin is 28.9 (the tune bench's
28.75 at tt in CI). Below about 0.45 V the floor pairs beside the transmission gates set f; above it the
gates tune, steepest between 0.5 and 0.7 V (about 3 MHz/mV). The other corners' curves are the model's
(doc/curve-vct.png).

The first run of this sweep (2026-12-25, the first cut, schematic) gave 76.1 MHz at 0.3 V to 1866.6 MHz
at 1.2 V.

# Capravo: design notes

Each design failure met while building Capravo, with its cause and its fix, and the sizing targets of the
plan that are missed, with their figures. Figures name the run that made them; all are schematic
(transistors with estimated wire loads) unless they say otherwise.

## Failures met, cause and fix

(The first-cut notes of each block follow below, block by block.)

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

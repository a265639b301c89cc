"""Bench logicidle: the routed self-test logic alone (benches/logicidle.sp), outside CI.

Run by signoff (`signoff sim signoff/capravo.toml logicidle --corner tt`) at one corner. RST_N rises at
20 ns; with EN high, TEST low and REF and DIV8 running, the logic idles: DONE, PASS and SDO stay low
from 100 ns on, and its VDD current is averaged over two windows of 80 ns (8 REF and 10 DIV8 periods
each), 120 to 200 ns and 200 to 280 ns, to show that it has settled. EN falls at 280 ns with REF still
running; the sleep current is averaged 380 to 480 ns. Prints idle_ua (the later window), idle_first_ua,
sleep_ua, and the highest level of each output in volts.
"""

import sys

from capravo import measure
from capravo.bench import BenchError, Corner, show, simulate
from capravo.measure import MeasureError

RUN = (120e-9, 200e-9, 280e-9)
SLEEP = (380e-9, 480e-9)
QUIET_FROM = 100e-9


def main():
    try:
        corner = Corner()
        data = simulate(corner, "logicidle", "idle", SLEEP[1])
        time = data["time"]
        first = -measure.average(time, data["i(vdd)"], RUN[0], RUN[1])
        idle = -measure.average(time, data["i(vdd)"], RUN[1], RUN[2])
        sleep = -measure.average(time, data["i(vdd)"], SLEEP[0], SLEEP[1])
        show("idle_ua", idle * 1e6)
        show("idle_first_ua", first * 1e6)
        show("sleep_ua", sleep * 1e6)
        for name in ("done", "pass", "sdo"):
            show(f"{name}_max_v", max(v for t, v in zip(time, data[name]) if t >= QUIET_FROM))
    except (BenchError, MeasureError, KeyError) as error:
        print(f"logicidle: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

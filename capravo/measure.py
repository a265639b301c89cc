"""Measurements of Capravo's benches: period, frequency, duty and settling from ngspice wrdata output.

Every function raises MeasureError when its input can't give an honest figure (a missing or garbled
file, too few edges, an output that does not toggle rail to rail); none returns a zero or a guess.
Times are in seconds, voltages in volts. Crossings are found by linear interpolation between samples.
"""

import math
from pathlib import Path


class MeasureError(Exception):
    """The waveform can't give this figure."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns {name: list of floats} for the scale (the first column: 'time', or 'frequency' for a noise
    or AC record) and each of names (case-insensitive, as ngspice writes them, e.g. 'v(out)'). Fails on a
    missing file, a missing column, a short or non-numeric row, a scale that does not rise, or fewer than
    two rows.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = [word.lower() for word in lines[0]]
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: the first line is not a header that starts with {scale!r} (wr_vecnames unset?)")
    columns = {}
    for name in [scale, *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r}; the file has {', '.join(header)}")
        columns[name] = header.index(name.lower())
    data = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} values where the header names {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value that is not a number: {' '.join(row)[:80]}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf in the data")
        for name, index in columns.items():
            data[name].append(values[index])
    axis = data[scale]
    if len(axis) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later < earlier for earlier, later in zip(axis, axis[1:])):
        raise MeasureError(f"{path}: {scale} goes backwards")
    return data


def crossings(time, value, level, edge):
    """Times where value crosses level; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value need the same length, at least two samples")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def check_swing(value, low, high, what="the output"):
    """Fail unless value reaches below low and above high: a node that does not toggle rail to rail."""
    if not value:
        raise MeasureError(f"{what}: no samples")
    if min(value) > low or max(value) < high:
        raise MeasureError(f"{what} does not toggle rail to rail: it spans {min(value):.3f} to {max(value):.3f} V, "
                           f"and must reach below {low:.3f} and above {high:.3f} V")


def missed_periods(time, value, ring_rises, swing, level):
    """How many of a ring's periods a clock fails to follow with a full period of its own.

    The ring's periods are the spans between successive times in ring_rises. The clock's periods run
    from one rising crossing of `level` to the next (the last one to the next rise or the record's end);
    a period counts as full where the clock's span over it (highest less lowest) is at least `swing`.
    Returns the ring's periods less the full clock periods that start within them, or the clock's excess
    of periods where it has more: 0 where every ring period gives one full clock period."""
    if len(ring_rises) < 2:
        raise MeasureError(f"{len(ring_rises)} rising edges of the ring, fewer than the two that one period needs")
    if any(later <= earlier for earlier, later in zip(ring_rises, ring_rises[1:])):
        raise MeasureError("the ring's rising edges do not follow one another in time")
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value need the same length, at least two samples")
    if not time[0] <= ring_rises[0] < ring_rises[-1] <= time[-1]:
        raise MeasureError(f"the ring's periods {ring_rises[0]:.4g} to {ring_rises[-1]:.4g} s are not inside the "
                           f"record {time[0]:.4g} to {time[-1]:.4g} s")
    rises = crossings(time, value, level, "rise")
    ends = rises[1:] + [time[-1]]
    full, started = 0, 0
    for rise, end in zip(rises, ends):
        if not ring_rises[0] <= rise < ring_rises[-1]:
            continue
        started += 1
        span = [v for t, v in zip(time, value) if rise <= t <= end]
        if span and max(span) - min(span) >= swing:
            full += 1
    periods = len(ring_rises) - 1
    return max(periods - full, started - periods)


def periods(time, value, level):
    """Periods between successive rising crossings of level."""
    rises = crossings(time, value, level, "rise")
    return [later - earlier for earlier, later in zip(rises, rises[1:])]


def frequency(time, value, level, count):
    """Mean frequency over the last `count` whole periods (rising crossing to rising crossing)."""
    if count < 1:
        raise MeasureError("count is at least one period")
    rises = crossings(time, value, level, "rise")
    if len(rises) < count + 1:
        raise MeasureError(f"{len(rises)} rising edges, fewer than the {count + 1} that {count} periods need")
    span = rises[-1] - rises[-1 - count]
    if span <= 0:
        raise MeasureError("the periods span no time")
    return count / span


def duty(time, value, level, count):
    """Mean duty cycle in percent over the last `count` whole cycles: high time over period,
    each cycle a rising crossing, then a falling one, then the next rising one."""
    if count < 1:
        raise MeasureError("count is at least one cycle")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < count + 1:
        raise MeasureError(f"{len(rises)} rising edges, fewer than the {count + 1} that {count} cycles need")
    high = 0.0
    cycles = list(zip(rises[-1 - count:-1], rises[-count:]))
    for start, end in cycles:
        fall = [moment for moment in falls if start < moment < end]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between rises at {start:.4g} s and {end:.4g} s, not one")
        high += fall[0] - start
    return 100.0 * high / (cycles[-1][1] - cycles[0][0])


def settling_time(time, value, level, start, tolerance=0.01, final_count=4):
    """Time from `start` to the end of the first period after which every period lies within
    `tolerance` (a share) of the final period, the mean of the last `final_count` periods.

    Fails when fewer than final_count + 2 periods follow start, or when the last periods themselves
    spread by more than the tolerance (the oscillator has not settled within the record).
    """
    rises = [moment for moment in crossings(time, value, level, "rise") if moment >= start]
    spans = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if len(spans) < final_count + 2:
        raise MeasureError(f"{len(spans)} periods after the start, fewer than the {final_count + 2} needed")
    final = sum(spans[-final_count:]) / final_count
    if any(abs(span - final) > tolerance * final for span in spans[-final_count:]):
        raise MeasureError("the last periods spread by more than the tolerance: not settled within the record")
    settled = len(spans) - 1
    while settled > 0 and abs(spans[settled - 1] - final) <= tolerance * final:
        settled -= 1
    return rises[settled + 1] - start


def average(time, value, start, end):
    """Time average of value from start to end (trapezoids, with interpolated ends)."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s is not inside the record {time[0]:.4g} to {time[-1]:.4g} s")

    def at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                span = time[index] - time[index - 1]
                share = 0.0 if span == 0 else (moment - time[index - 1]) / span
                return value[index - 1] + share * (value[index] - value[index - 1])
        return value[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, value) if start < t < end] + [(end, at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def lowest(figures):
    """The lowest of several figures, each a (label, value) pair; all must be numbers."""
    return _pick(figures, min)


def highest(figures):
    """The highest of several figures, each a (label, value) pair; all must be numbers."""
    return _pick(figures, max)


def _pick(figures, choose):
    figures = list(figures)
    if not figures:
        raise MeasureError("no figures to choose from")
    for label, number in figures:
        if not isinstance(number, (int, float)) or math.isnan(number):
            raise MeasureError(f"{label}: {number!r} is not a figure")
    return choose(figures, key=lambda pair: pair[1])


def phase_noise_dbc(terms, offset):
    """Single-sideband phase noise in dBc/Hz at `offset` (Hz) of a clock whose frequency moves with
    lines that carry noise: each term is (sensitivity in Hz/V, noise density in V/sqrt(Hz) at the
    offset), taken as uncorrelated. The frequency noise S_f = sum (K v)^2 gives L = S_f / (2 offset^2)."""
    if offset <= 0:
        raise MeasureError(f"an offset of {offset} Hz")
    if not terms:
        raise MeasureError("no noise term")
    for sensitivity, density in terms:
        if not all(math.isfinite(value) for value in (sensitivity, density)) or density < 0:
            raise MeasureError(f"a noise term that is not finite or has a negative density: {sensitivity}, {density}")
    spectrum = sum((sensitivity * density) ** 2 for sensitivity, density in terms)
    if spectrum == 0:
        raise MeasureError("the noise terms sum to zero")
    return 10 * math.log10(spectrum / (2 * offset ** 2))

"""Synthetic clocks with known answers, shared by the tests of the measurements."""

VDD = 1.2


def trapezoid(cycles, edge=10e-12, step=2e-12, start=0.0, tail=0.0, low=0.0, high=VDD):
    """A trapezoid clock; `cycles` is a list of (period, duty share), the first rising at `start`, each
    rise taking `edge` and each fall coming `share` of its period after its rise. The record runs from 0
    to `tail` of the last period past the last cycle's end, where one more cycle like the last begins."""
    rises = [start]
    for period, _ in cycles:
        rises.append(rises[-1] + period)
    end = rises[-1] + tail * cycles[-1][0]
    time, value = [], []
    moment, index = 0.0, 0
    while moment <= end:
        while index + 1 < len(rises) and moment >= rises[index + 1]:
            index += 1
        period, share = cycles[min(index, len(cycles) - 1)]
        phase = moment - rises[index]
        high_time = share * period
        if phase < 0:
            level = 0.0
        elif phase < edge:
            level = phase / edge
        elif phase < high_time:
            level = 1.0
        elif phase < high_time + edge:
            level = 1.0 - (phase - high_time) / edge
        else:
            level = 0.0
        time.append(moment)
        value.append(low + (high - low) * level)
        moment += step
    return time, value

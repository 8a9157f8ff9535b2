def data_pwl(bits, unit_interval, edge, swing, start=0.0):
    """PWL points (seconds, volts) about 0 V for a bit stream.

    Each bit is +swing/2 or -swing/2. Edges are linear, and their midpoints fall
    on start + n * unit_interval.
    """
    half = swing / 2.0
    levels = [half if bit else -half for bit in bits]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + index * unit_interval
        points.append((boundary - edge / 2.0, levels[index - 1]))
        points.append((boundary + edge / 2.0, levels[index]))
    points.append((start + len(levels) * unit_interval, levels[-1]))
    return points


def format_pwl(points):
    """PWL body text with one point a continuation line."""
    lines = [f"+ {time * 1e12:.3f}p {value:.6g}" for time, value in points]
    return "\n".join(lines)


def code_bits(code, width):
    """Bits of an unsigned code, least significant first."""
    if not 0 <= code < (1 << width):
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def clock_pwl(period, phase, edge, swing, stop):
    """PWL points of a square wave about 0 V with rising midpoints at phase + k * period.

    The wave starts at 0 V, its mean, and the first edge leaves from there.
    """
    half = swing / 2.0
    first = phase % period
    edges = []
    for index in range(-1, int(stop / period) + 2):
        rising = first + index * period
        edges += [(rising, half), (rising + period / 2.0, -half)]
    edges = [item for item in sorted(edges) if edge / 2.0 <= item[0] <= stop]

    points = [(0.0, 0.0)]
    level = 0.0
    for time, target in edges:
        points.append((time - edge / 2.0, level))
        points.append((time + edge / 2.0, target))
        level = target
    points.append((stop + period, level))
    return points

"""Clock figures from edge times"""

import math

PHASES = (0, 90, 180, 270)


def edge_figures(rises, falls, period_s):
    """Duty of 0 and 180, 0/180 spacing error, quadrature errors and the 0/180 gap.

    RISES and FALLS hold one edge time of each phase (0, 90, 180, 270) in seconds, anywhere
    in the period. The spacing error is the rise of 180 after 0 less half a period. The
    quadrature errors are the rise of 90 after 0 and of 270 after 180, less a quarter period,
    in degrees. The gap is the shorter of the two low intervals between the high times of 0
    and 180, negative where they overlap.
    """
    if not isinstance(period_s, (int, float)) or not math.isfinite(period_s) or period_s <= 0:
        raise ValueError(f"the period must be a positive number, not {period_s!r}")
    times = []
    for name, values in (("rising", rises), ("falling", falls)):
        if len(values) != len(PHASES):
            raise ValueError(f"{len(values)} {name} edges, one for each of {len(PHASES)} phases expected")
        for value in values:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"a {name} edge is not a number: {value!r}")
        times.append([value % period_s for value in values])
    rises, falls = times

    def after(later, earlier):
        return (later - earlier) % period_s

    def centred(value):
        return (value + period_s / 2) % period_s - period_s / 2

    duty = [after(fall, rise) / period_s for rise, fall in zip(rises, falls)]
    quarter = period_s / 4
    return {
        "duty0": duty[0],
        "duty180": duty[2],
        "spacing_s": centred(after(rises[2], rises[0]) - period_s / 2),
        "quadrature90_deg": centred(after(rises[1], rises[0]) - quarter) / period_s * 360,
        "quadrature270_deg": centred(after(rises[3], rises[2]) - quarter) / period_s * 360,
        "gap_s": min(centred(rises[2] - falls[0]), centred(rises[0] - falls[2])),
    }

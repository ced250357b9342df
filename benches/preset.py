"""Start point as the logic picks it"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import oscillator, spice

RATIO = 32
REF_PERIOD_S = 20e-9
TARGET_HZ = RATIO / REF_PERIOD_S
TAPS = 8
SEARCH_CODE = 3
COUNT_CYCLES = 1024


@dataclass
class StartPoint:
    band: int
    code: int
    levels_v: tuple
    search_hz: float
    count_low: int
    count_high: int
    voltages_v: tuple
    frequencies_hz: tuple

    @property
    def level_v(self):
        return self.levels_v[self.code]

    @property
    def frequency_hz(self):
        return float(np.interp(self.level_v, self.voltages_v, self.frequencies_hz))

    @property
    def offset_pct(self):
        return (self.frequency_hz / TARGET_HZ - 1) * 100


def fb_count(frequency_hz, cycles=COUNT_CYCLES):
    """fb rising edges that a counter sees in `cycles` reference cycles with the oscillator at frequency_hz."""
    if not np.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ValueError(f"no count from an oscillator frequency of {frequency_hz}")
    return int(math.floor(frequency_hz / RATIO * cycles * REF_PERIOD_S))


def start_code(count_low, count_high, target=COUNT_CYCLES, taps=TAPS):
    """The tap that START chooses from the counts at the end taps.

    The logic interpolates linearly between the two count errors and takes the tap whose
    error is smallest, trying the taps from the middle outwards so that a tie keeps the
    one nearer the middle. Raises ValueError when the count does not rise over the taps.
    """
    if count_high <= count_low:
        raise ValueError(f"the count does not rise over the taps ({count_low} at tap 0, {count_high} at tap {taps - 1})")
    error_low, error_high = count_low - target, count_high - target
    last = taps - 1
    order = sorted(range(taps), key=lambda tap: (abs(2 * tap - last), tap))
    return min(order, key=lambda tap: abs(last * error_low + tap * (error_high - error_low)))


def code_bits(code, bits=3):
    return [(code >> bit) & 1 for bit in range(bits)]


def tap_levels(where):
    """The preset level (V) at every start code, from the bias block at this corner."""
    lines = [
        f"* preset taps at {where.name}",
        *spice.preamble(where),
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "vstart0 startin0 0 0",
        "vstart1 startin1 0 0",
        "vstart2 startin2 0 0",
        *[f"xbufstart{bit} startin{bit} 0 0 vdd vdd start{bit} sky130_fd_sc_hd__buf_2" for bit in range(3)],
        "xbias tie_hi start0 start1 start2 ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias",
        *[f"xload{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
          for name in ("ib_cp", "ib_vco", "ib_div2", "ib_qdiv", "ib_comp")],
        ".control",
        "set num_threads=1",
    ]
    for code in range(TAPS):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"alter vstart{bit} dc = {level * where.vdd:g}")
        lines += ["op", "let level = v(vpreset)", f"echo tap{code}_v = $&level"]
    lines.append(".endc")
    text = spice.run(lines, "loop_taps", where.folder)
    return tuple(spice.value(text, f"tap{code}_v") for code in range(TAPS))


def start_point(where, folder=None, ends_v=()):
    """Band and start code as the logic chooses them, from the oscillator's tuning at this corner.

    Band search keeps the band nearest the target at the search tap. The start code comes
    from counts at taps 0 and 7 of that band, as START takes them. The band is tuned at
    every tap and at the voltages in ends_v.
    """
    folder = Path(folder or where.folder)
    levels = tap_levels(where)
    spice.log("preset taps " + ", ".join(f"{level:.4f}" for level in levels) + " V")

    # search the band at the middle tap
    search = oscillator.simulate(where, voltages=(levels[SEARCH_CODE],), folder=folder / "search", name="search")
    at_tap = search.frequency_hz[:, 0]
    band = int(np.argmin(np.abs(at_tap - TARGET_HZ)))
    spice.log(f"band search keeps band {band}, {at_tap[band] / 1e9:.5f} GHz at tap {SEARCH_CODE}")

    # count the band at the end taps
    voltages = tuple(sorted(set(levels) | set(ends_v)))
    taps = oscillator.simulate(where, bands=(band,), voltages=voltages, folder=folder / "taps", name="taps")
    frequencies = tuple(float(value) for value in taps.frequency_hz[0])
    low = fb_count(frequencies[voltages.index(levels[0])])
    high = fb_count(frequencies[voltages.index(levels[-1])])
    code = start_code(low, high)
    spice.log(f"counts {low} at tap 0 and {high} at tap {TAPS - 1}, start code {code}")
    return StartPoint(band, code, tuple(levels), float(at_tap[band]), low, high, voltages, frequencies)

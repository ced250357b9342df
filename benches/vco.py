"""Oscillator tuning bench"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.oscillator import (BANDS, CYCLES, IMBALANCE_V, RAMP_S, SETTLE_S, VOLTAGES, Run, circuit,  # noqa: E402
                                deck, layout, measure_run, simulate)
from measure.edges import EdgeError, differential_crossings  # noqa: E402
from measure.tuning import (  # noqa: E402
    TuningError,
    cross_coupled,
    largest_stress,
    read_admittance,
    slope,
    startup_margin,
    startup_time,
    stress_pairs,
    window_swing,
    write_table,
)
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

CENTRE_V = 0.85
MIDDLE_V = (0.55, 1.15)
TARGET_HZ = 1.6e9
LOCK_POINTS_HZ = (1.56e9, 1.60e9, 1.64e9)

# start-up from a supply ramp, without a kick
STARTUP_STOP_S = 200e-9
STARTUP_TAIL_CYCLES = 8
STARTUP_FRACTION = 0.9
STARTUP_BANDS = {"ss": (15,), "ff": (0,)}

# supply pushing and bias sensitivity at the lock point
PUSH_STEP_V = 0.05
# Read the pushing runs late. The start of oscillation leaves a step on the tail gate's
# filter, which drains within about 60 ns and differs with the supply.
PUSH_STOP_S = 200e-9
PUSH_SETTLE_S = 170e-9

# small-signal start-up margin
MARGIN_BAND = 15
MARGIN_POINTS = 401

# runs whose every device voltage is recorded for the stress figure
STRESS_BANDS = (0, 7, 15)

# the varactors' bias levels inside the cell
LEVEL_NETS = ("vlow", "vhigh")


def transistor_count(where, cell="vco"):
    """MOSFET instances in a cell of the netlist, and the devices that their m= stands for."""
    text = where.netlist.read_text()
    body = re.search(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise spice.SpiceError(f"{where.netlist}: no subcircuit {cell}")
    instances = devices_count = 0
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm":
            continue
        if not any(re.search(r"[np]fet", word) for word in fields[1:]):
            continue
        instances += 1
        multiplier = re.search(r"\bm\s*=\s*(\d+)", line)
        devices_count += int(multiplier.group(1)) if multiplier else 1
    return instances, devices_count


def bias_current(path, settle_s=SETTLE_S):
    """Mean bias current (A) over the frequency window of one run."""
    wave = read_wrdata(path, require=("outp", "outn", "i(vbias)"))
    edges = differential_crossings(wave.time, wave["outp"], wave["outn"], "rising", min_edges=CYCLES + 1)
    first = edges[np.searchsorted(edges, settle_s)]
    last = edges[np.searchsorted(edges, settle_s) + CYCLES]
    inside = (wave.time >= first) & (wave.time <= last)
    return float(-np.trapezoid(wave["i(vbias)"][inside], wave.time[inside]) / (last - first))


def pushing(where, band, vtune_v):
    """Frequency against the oscillator's own supply, and against the bias current, at one point."""
    runs = [
        Run(band, vtune_v, "push_supply_low.txt", supply_offset_v=-PUSH_STEP_V),
        Run(band, vtune_v, "push_supply_high.txt", supply_offset_v=PUSH_STEP_V),
        Run(band, vtune_v, "push_bias_low.txt", bias_offset_v=-PUSH_STEP_V),
        Run(band, vtune_v, "push_bias_high.txt", bias_offset_v=PUSH_STEP_V),
    ]
    lines, divider = deck(where, runs, stop_s=PUSH_STOP_S)
    spice.log(f"pushing: band {band} at {vtune_v:.4f} V, supply and bias supply {PUSH_STEP_V * 1e3:.0f} mV either way, "
              f"{PUSH_STOP_S * 1e9:.0f} ns read from {PUSH_SETTLE_S * 1e9:.0f} ns")
    spice.run(lines, "vco_pushing", where.folder)
    try:
        frequencies = [measure_run(where.folder / run.name, where.vdd, divider, PUSH_SETTLE_S)[0] for run in runs]
        currents = [bias_current(where.folder / run.name, PUSH_SETTLE_S) for run in runs[2:]]
    except (WaveformError, EdgeError) as error:
        raise TuningError(f"pushing run: {error}") from error
    supply = slope(-PUSH_STEP_V, frequencies[0], PUSH_STEP_V, frequencies[1])
    percent = [100 * (current / np.mean(currents) - 1) for current in currents]
    spice.log(f"pushing: bias current {currents[0] * 1e6:.2f} and {currents[1] * 1e6:.2f} uA")
    bias = slope(percent[0], frequencies[2], percent[1], frequencies[3])
    return supply, bias


def startup(where, tuning, place):
    """Swing reached from a supply ramp without a kick, as a percentage of the kicked run's swing."""
    bands = STARTUP_BANDS.get(where.name, (0, 15))
    vtune = VOLTAGES[0]
    table = tuning.table
    if vtune not in table.voltages:
        raise TuningError(f"start-up needs the tuning runs at {vtune} V")
    column = list(table.voltages).index(vtune)
    runs = [Run(band, vtune, f"startup_b{band:02d}.txt", stress=True) for band in bands]
    lines, _ = deck(where, runs, place=place, startup=True, stop_s=STARTUP_STOP_S)
    spice.log(f"start-up: bands {list(bands)} at {vtune} V, {RAMP_S * 1e9:.0f} ns supply ramp, "
              f"{IMBALANCE_V * 1e3:.0f} mV across the tank, {STARTUP_STOP_S * 1e9:.0f} ns")
    spice.run(lines, "vco_startup", where.folder)

    percents = []
    worst = None
    for run in runs:
        if run.band not in table.bands:
            raise TuningError(f"start-up needs band {run.band} in the tuning runs")
        row = list(table.bands).index(run.band)
        final = tuning.swing_v[row, column]
        period = 1 / tuning.frequency_hz[row, column]
        try:
            wave = read_wrdata(where.folder / run.name, require=("outp", "outn"))
            found = largest_stress(place.traces(wave), stress_pairs(place.found))
        except WaveformError as error:
            raise TuningError(f"start-up run: {error}") from error
        worst = found if worst is None or found.volts > worst.volts else worst
        difference = wave["outp"] - wave["outn"]
        stop = wave.time[-1]
        reached = window_swing(wave.time, difference, stop - STARTUP_TAIL_CYCLES * period, stop)
        percent = 100 * reached / final
        settled = startup_time(wave.time, difference, period, final, STARTUP_FRACTION)
        when = f"{settled * 1e9:.1f} ns" if settled is not None else "never"
        spice.log(f"start-up band {run.band}: {reached:.3f} V of {final:.3f} V ({percent:.1f}%), "
                  f"90% of the final swing at {when}")
        percents.append(percent)
        traces = place.traces(wave)
        levels = [f"{net} {traces[net][-1]:.3f} V" for net in LEVEL_NETS if net in traces]
        if levels:
            spice.log(f"start-up band {run.band}: varactor bias at the end of the run {', '.join(levels)}")
    return min(percents), worst


def margin(where, tuning):
    """Small-signal start-up margin in band MARGIN_BAND at the lowest control voltage."""
    place = layout(where)
    pairs = cross_coupled(place.found)
    vtune = VOLTAGES[0]
    table = tuning.table
    if MARGIN_BAND not in table.bands or vtune not in table.voltages:
        raise TuningError(f"the margin needs band {MARGIN_BAND} at {vtune} V in the tuning runs")
    centre = tuning.frequency_hz[list(table.bands).index(MARGIN_BAND), list(table.voltages).index(vtune)]
    lines, _ = circuit(where, extra=["* differential test current", "iac outn outp dc 0 ac 1"])
    bits = [(MARGIN_BAND >> bit) & 1 for bit in range(4)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"alterparam bit{bit}={value}" for bit, value in enumerate(bits)]
    lines += [f"alterparam vt={vtune:.4f}", "reset", "op"]
    lines += [f"print @m.xdut.{device.name}.m{device.model}[gm]" for device in pairs]
    levels = [net for net in LEVEL_NETS if net in place.vectors]
    lines += ["print v(outp)"] + [f"print v(xdut.{net})" for net in levels]
    lines += [
        f"ac lin {MARGIN_POINTS} {0.75 * centre:.6g} {1.25 * centre:.6g}",
        "let admittance = 1/(v(outp)-v(outn))",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        "wrdata vco_margin_ac.txt conductance susceptance",
        ".endc",
    ]
    (where.folder / "vco_margin_ac.txt").unlink(missing_ok=True)
    text = spice.run(lines, "vco_margin", where.folder)
    gm = [spice.value(text, f"@m.xdut.{device.name}.m{device.model}[gm]") for device in pairs]
    spice.figure("rest_common_mode_v", spice.value(text, "v(outp)"), "{:.3f}")
    for net in levels:
        spice.figure(f"{net}_v", spice.value(text, f"v(xdut.{net})"), "{:.3f}")
    found = startup_margin(gm, *read_admittance(where.folder / "vco_margin_ac.txt"))
    spice.log(f"margin: band {MARGIN_BAND} at {vtune} V, pairs {', '.join(d.name for d in pairs)}, "
              f"gm {', '.join(f'{value * 1e3:.2f}' for value in gm)} mS, resonance {found.resonance_hz / 1e9:.4f} GHz")
    return found


def plot(tuning, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, len(tuning.table.bands)))
    for colour, band, row in zip(colours, tuning.table.bands, tuning.table.table):
        axes.plot(tuning.table.voltages, row / 1e9, marker="o", markersize=3, color=colour, label=str(band))
    axes.axhspan(1.56, 1.64, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(title="band", ncol=2, fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(tuning):
    """Print the bench's figures."""
    table = tuning.table
    preset = table.preset(TARGET_HZ, CENTRE_V)
    step = table.band_step(preset.band, CENTRE_V)
    kvco = table.kvco_hz_v(preset.band, CENTRE_V)
    middle = table.segment_kvco_hz_v(preset.band, *MIDDLE_V)
    row = table.table[list(table.bands).index(preset.band)]
    span_steps = (row[-1] - row[0]) / (step * table.frequency_hz(preset.band, CENTRE_V))

    spice.figure("fmin_ghz", table.fmin_hz() / 1e9, "{:.4f}")
    spice.figure("fmax_ghz", table.fmax_hz() / 1e9, "{:.4f}")
    if np.all(np.diff(table.bands) == 1):
        spice.figure("overlap_mhz", table.min_overlap_hz() / 1e6, "{:.2f}")
    else:
        spice.log("bands not consecutive, so no overlap is printed")
    spice.figure("kvco_mhz_v", kvco / 1e6, "{:.2f}")
    spice.figure("kvco_middle_min_mhz_v", middle.min() / 1e6, "{:.2f}")
    spice.figure("kvco_middle_max_mhz_v", middle.max() / 1e6, "{:.2f}")
    spice.figure("band_step_pct", step * 100, "{:.3f}")
    spice.figure("span_steps", span_steps, "{:.2f}")
    spice.figure("power_mw", tuning.power_w.max() * 1e3, "{:.3f}")
    spice.figure("swing_min_v", tuning.swing_v.min(), "{:.3f}")
    spice.figure("swing_max_v", tuning.swing_v.max(), "{:.3f}")
    spice.figure("common_mode_v", float(np.median(tuning.common_mode_v)), "{:.3f}")
    if tuning.divider:
        failed = np.abs(tuning.division - 2) > 0.01
        for band_index, index in zip(*np.nonzero(failed)):
            spice.log(f"divider fails at band {table.bands[band_index]}, {table.voltages[index]:.2f} V, "
                      f"tank swing {tuning.swing_v[band_index, index]:.3f} V")
        spice.figure("divider_fail_runs", int(failed.sum()), "{:d}")
    spice.figure("preset_band", preset.band, "{:d}")
    spice.figure("preset_vtune_v", preset.vtune_v, "{:.4f}")

    # print the gain at the lock points, in the band that band search would pick
    for target in LOCK_POINTS_HZ:
        point = table.preset(target, CENTRE_V)
        gain = table.kvco_hz_v(point.band, point.vtune_v)
        key = f"{target / 1e6:.0f}"
        spice.log(f"lock at {target / 1e9:.2f} GHz: band {point.band}, {point.vtune_v:.4f} V")
        spice.figure(f"kvco_{key}_mhz_v", gain / 1e6, "{:.2f}")
        spice.figure(f"lock_{key}_band", point.band, "{:d}")
        spice.figure(f"lock_{key}_vtune_v", point.vtune_v, "{:.4f}")
    return preset


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", help="band codes to run, comma separated (default all 16)")
    parser.add_argument("--voltages", help="control voltages to run, comma separated")
    options = parser.parse_args()
    bands = tuple(int(x) for x in options.bands.split(",")) if options.bands else BANDS
    voltages = tuple(float(x) for x in options.voltages.split(",")) if options.voltages else VOLTAGES

    started = time.time()
    try:
        where = spice.corner()
        instances, count = transistor_count(where)
        spice.log(f"vco has {instances} MOSFET instances ({count} devices once m is expanded)")

        # sweep the bands, recording every device voltage in some of them
        tuning = simulate(where, bands, voltages, stress_bands=STRESS_BANDS)
        write_table(where.folder / "vco_tuning.txt", tuning.table)
        spice.log(
            f"largest frequency drift between the two halves of a run: {np.abs(tuning.drift).max() * 1e6:.0f} ppm"
        )
        preset = report(tuning)

        # measure pushing at the lock point
        supply, bias = pushing(where, preset.band, preset.vtune_v)
        spice.figure("pushing_mhz_v", supply / 1e6, "{:.2f}")
        spice.figure("bias_sensitivity_mhz_pct", bias / 1e6, "{:.3f}")

        # start from a supply ramp
        place = layout(where)
        percent, startup_stress = startup(where, tuning, place)
        spice.figure("startup_swing_pct", percent, "{:.1f}")

        # compute the small-signal margin
        found = margin(where, tuning)
        spice.figure("startup_margin", found.value, "{:.3f}")
        spice.figure("startup_negative_ms", found.negative_s * 1e3, "{:.3f}")
        spice.figure("startup_loss_ms", found.loss_s * 1e3, "{:.3f}")

        # find the largest voltage across a thin-oxide device
        if tuning.stress is None:
            raise TuningError(f"no stress runs among bands {list(bands)}")
        worst = max((tuning.stress, startup_stress), key=lambda stress: stress.volts)
        spice.log(f"largest device voltage: {worst.volts:.3f} V, {worst.pair} of {worst.device}")
        spice.figure("stress_max_v", worst.volts, "{:.3f}")

        plot(tuning, where.folder / "vco_tuning.png",
             f"Oscillator tuning, {where.name} ({where.vdd} V, {where.temp:g} C), schematic")
    except (spice.SpiceError, TuningError) as error:
        spice.fail(str(error))
    elapsed = time.time() - started
    spice.log(f"run time {elapsed:.0f} s")
    spice.figure("runtime_s", elapsed, "{:.0f}")


if __name__ == "__main__":
    main()

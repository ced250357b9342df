"""Oscillator tuning bench"""

import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from measure.edges import EdgeError, differential_crossings, frequency_hz  # noqa: E402
from measure.tuning import TuningError, TuningTable, write_table  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

BANDS = tuple(range(16))
VOLTAGES = (0.35, 0.60, 0.85, 1.10, 1.35)
CENTRE_V = 0.85
MIDDLE_V = (0.55, 1.15)
TARGET_HZ = 1.6e9

# transient and measurement window
STOP_S = 32e-9
STEP_S = 8e-12
SETTLE_S = 12e-9
CYCLES = 24

# Stand-in for the divider's clock inputs when the netlist holds no cml_div2
STAND_IN_LOAD_UM = 3.8
# Stand-in for the quadrature latches on the divider's outputs
DIVIDER_LOAD_UM = 3.1


@dataclass
class Tuning:
    frequency_hz: np.ndarray
    table: TuningTable | None
    power_w: np.ndarray
    swing_v: np.ndarray
    common_mode_v: np.ndarray
    drift: np.ndarray
    division: np.ndarray
    divider: bool


def header_text(where, temp_c=None):
    """The corner's header, with its temperature replaced when temp_c is given."""
    text = where.header.read_text()
    if temp_c is None:
        return text
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise spice.SpiceError(f"{where.header}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temp_c:g}"
    return "\n".join(lines)


def has_divider(where):
    return re.search(r"^\s*\.subckt\s+cml_div2\s", where.netlist.read_text(), re.IGNORECASE | re.MULTILINE) is not None


def transistor_count(where, cell="vco"):
    """MOSFET instances in a cell of the netlist, and the devices that their m= stands for."""
    text = where.netlist.read_text()
    body = re.search(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise spice.SpiceError(f"{where.netlist}: no subcircuit {cell}")
    instances = devices = 0
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm":
            continue
        if not any(re.search(r"[np]fet", field) for field in fields[1:]):
            continue
        instances += 1
        multiplier = re.search(r"\bm\s*=\s*(\d+)", line)
        devices += int(multiplier.group(1)) if multiplier else 1
    return instances, devices


def deck(where, runs, temp_c=None):
    """Lines of one deck that simulates every (band, vtune) in runs in turn."""
    divider = has_divider(where)
    lines = [
        "* oscillator tuning",
        header_text(where, temp_c),
        f".include {where.netlist}",
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 vt=0.85",
        "",
        "* supplies, one for the oscillator and one for its bias",
        "vsup vdd 0 {vdd}",
        "vbias vddb 0 {vdd}",
        "vlogic vddl 0 {vdd}",
        "vdivider vddd 0 {vdd}",
        "",
        "* oscillator and coil",
        "xcoil outp outn 0 coil",
        "xdut outp outn vtune band0 band1 band2 band3 ibias vdd 0 vco",
        "",
        "* bias current, 50 uA at tt from a res_high_po to vdd as the bias block gives it",
        "xribias vddb ibias 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        "",
        "* control voltage through 2.3 kOhm and the loop filter's last capacitor (0.5 pF)",
        "vtsource vts 0 {vt}",
        "xrtune vts vtune 0 sky130_fd_pr__res_high_po w=0.35 l=1.5",
        "xctune vtune 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6",
        "",
        "* band bits through kit buffers",
    ]
    for bit in range(4):
        lines.append(f"vbit{bit} bitin{bit} 0 {{bit{bit}*vdd}}")
        lines.append(f"xbuf{bit} bitin{bit} 0 0 vddl vddl band{bit} sky130_fd_sc_hd__buf_2")
    lines.append("")
    if divider:
        lines += [
            "* divider load, its outputs on a stand-in for the quadrature latches (about 20 fF)",
            "xdivider outp outn divp divn ibdiv vddd 0 cml_div2",
            "xribdiv vddd ibdiv 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
            f"xcdivp divp 0 sky130_fd_pr__cap_mim_m3_1 w={DIVIDER_LOAD_UM} l={DIVIDER_LOAD_UM}",
            f"xcdivn divn 0 sky130_fd_pr__cap_mim_m3_1 w={DIVIDER_LOAD_UM} l={DIVIDER_LOAD_UM}",
            "* Kick the divider's latches too; the symmetric pair would rest at its balance point.",
            "ikickdiv divn divp pulse(0 100u 0 50p 50p 250p 1)",
        ]
    else:
        lines += [
            "* stand-in for the divider's clock inputs, about 30 fF a side",
            f"xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w={STAND_IN_LOAD_UM} l={STAND_IN_LOAD_UM}",
            f"xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w={STAND_IN_LOAD_UM} l={STAND_IN_LOAD_UM}",
        ]
    lines += [
        "",
        "* Kick the symmetric pair with 0.3 pC across the tank; it is open from 0.4 ns on.",
        "* An .ic imbalance would move the tank's common mode and leave the varactor bias settling.",
        "ikick outn outp pulse(0 1m 0 50p 50p 250p 1)",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    probes = "v(outp) v(outn) i(vsup) i(vbias)" + (" v(divp) v(divn)" if divider else "")
    for band, vtune, name in runs:
        bits = [(band >> bit) & 1 for bit in range(4)]
        lines += [f"alterparam bit{bit}={value}" for bit, value in enumerate(bits)]
        lines += [
            f"alterparam vt={vtune:.4f}",
            "reset",
            f"tran {STEP_S:.3g} {STOP_S:.3g} 0 {STEP_S:.3g}",
            f"wrdata {name} {probes}",
            "destroy all",
        ]
    lines += [".endc"]
    return lines, divider


def measure_run(path, vdd, divider=False):
    """Frequency, power, swing, common mode, drift and division ratio of one run's waveform.

    The ratio is the tank's frequency over the divider output's on the same
    window. It is 0 when the output has too few edges or irregular periods
    there, and NaN without a divider.
    """
    needed = ("outp", "outn", "i(vsup)", "i(vbias)") + (("divp", "divn") if divider else ())
    wave = read_wrdata(path, require=needed)
    time_s = wave.time
    edges = differential_crossings(time_s, wave["outp"], wave["outn"], "rising", min_edges=CYCLES + 1)
    frequency = frequency_hz(edges, start_s=SETTLE_S, cycles=CYCLES)

    # measure over the same whole cycles
    first = edges[np.searchsorted(edges, SETTLE_S)]
    last = edges[np.searchsorted(edges, SETTLE_S) + CYCLES]
    inside = (time_s >= first) & (time_s <= last)
    span = last - first

    def mean(values):
        return np.trapezoid(values[inside], time_s[inside]) / span

    current = -(wave["i(vsup)"] + wave["i(vbias)"])
    difference = wave["outp"] - wave["outn"]
    half = CYCLES // 2
    early = frequency_hz(edges, start_s=SETTLE_S, cycles=half)
    late = frequency_hz(edges, start_s=edges[np.searchsorted(edges, SETTLE_S) + half], cycles=half)

    # check the divider's output over the same window
    ratio = np.nan
    if divider:
        try:
            divided = differential_crossings(time_s, wave["divp"], wave["divn"], "rising", min_edges=2)
            ratio = frequency / frequency_hz(divided, start_s=first, stop_s=last)
        except EdgeError:
            ratio = 0.0
    return (
        frequency,
        vdd * mean(current),
        (difference[inside].max() - difference[inside].min()) / 2,
        mean((wave["outp"] + wave["outn"]) / 2),
        (late - early) / frequency,
        ratio,
    )


def simulate(where, bands=BANDS, voltages=VOLTAGES, folder=None, temp_c=None, name="vco_tuning"):
    """Simulate every band at every control voltage at the corner `where` (one ngspice run).

    temp_c replaces the corner's temperature. Returns a Tuning, whose table
    is None for a single voltage. Raises SpiceError or TuningError when a run
    or a measurement fails.
    """
    folder = Path(folder or where.folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for band in bands:
        for index, vtune in enumerate(voltages):
            runs.append((band, vtune, f"{name}_b{band:02d}_v{index}.txt"))
    for _, _, file in runs:
        (folder / file).unlink(missing_ok=True)

    lines, divider = deck(where, runs, temp_c)
    spice.log(f"{name}: {len(runs)} runs of {STOP_S * 1e9:.0f} ns, divider {'cml_div2' if divider else 'stand-in'}")
    spice.run(lines, name, folder)

    shape = (len(bands), len(voltages))
    results = np.zeros((6,) + shape)
    for band_index, band in enumerate(bands):
        for index in range(len(voltages)):
            file = folder / f"{name}_b{band:02d}_v{index}.txt"
            try:
                results[:, band_index, index] = measure_run(file, where.vdd, divider)
            except (WaveformError, EdgeError) as error:
                raise TuningError(f"band {band} at {voltages[index]} V: {error}") from error
    table = TuningTable(voltages, results[0], bands) if len(voltages) > 1 else None
    return Tuning(results[0], table, results[1], results[2], results[3], results[4], results[5], divider)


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
    spice.figure("common_mode_v", float(np.median(tuning.common_mode_v)), "{:.3f}")
    if tuning.divider:
        failed = np.abs(tuning.division - 2) > 0.01
        for band_index, index in zip(*np.nonzero(failed)):
            spice.log(f"divider fails at band {table.bands[band_index]}, {table.voltages[index]:.2f} V, "
                      f"tank swing {tuning.swing_v[band_index, index]:.3f} V")
        spice.figure("divider_fail_runs", int(failed.sum()), "{:d}")
    spice.figure("preset_band", preset.band, "{:d}")
    spice.figure("preset_vtune_v", preset.vtune_v, "{:.4f}")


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
        instances, devices = transistor_count(where)
        spice.log(f"vco has {instances} MOSFET instances ({devices} devices once m is expanded)")
        tuning = simulate(where, bands, voltages)
        write_table(where.folder / "vco_tuning.txt", tuning.table)
        spice.log(
            f"largest frequency drift between the two halves of a run: {np.abs(tuning.drift).max() * 1e6:.0f} ppm"
        )
        report(tuning)
        plot(tuning, where.folder / "vco_tuning.png",
             f"Oscillator tuning, {where.name} ({where.vdd} V, {where.temp:g} C), schematic")
    except (spice.SpiceError, TuningError) as error:
        spice.fail(str(error))
    spice.log(f"run time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()

"""Logic bench cases"""

from dataclasses import replace

import cocotb

import harness
from harness import (ACQUIRE, AUTO_RELOCK, BAND_CODE, BAND_ERROR, CAL_FAIL, CHORD, CONTROL, COUNT0, COUNT7,
                     ENABLE, FAULT, FLAGS, LOCK_TIMEOUT, LOST, MANUAL_BAND, MANUAL_START, MANUAL_TRIM, READY,
                     REFRESH, REFUSED, START_CODE, STATE_NAMES, STATUS, STATUS_LOCKED, TRIM_CODES, TRIM_SAT,
                     Bench, signed8)
from plant_setup import (band_frequency, base_params, edge_figures, largest_step_params, named_params,
                         tap_frequency, with_comparator_offset, with_edge_errors, with_target)

# cycle limits of each stage
CALIBRATION_CYCLES = 12000
TRIM_CYCLES = 24000
REFRESH_CYCLES = 8192

# what a calibrated loop must show
RELEASE_ERROR_LIMIT = 0.003
FAIL_COUNTS = 7
DUTY_TARGET = 0.48
DUTY_TOLERANCE = 0.005
SPACING_LIMIT_S = 6e-12
QUADRATURE_LIMIT_DEG = 2.0
GAP_LIMIT_S = 25e-12
READING_LIMIT = 0.003
COUNT_RESOLUTION = 1.5 / 1024


def finish(bench):
    """Fail the case with every broken check, or pass it."""
    if bench.failures:
        raise AssertionError(f"{len(bench.failures)} checks failed, first: {bench.failures[0]}")


async def calibrate(bench, control=ENABLE, trimmed=True):
    """Enable the logic and run until it settles in READY or FAULT."""
    await bench.write(CONTROL, control)
    limit = CALIBRATION_CYCLES + (TRIM_CYCLES if trimmed else 0)
    settled = await bench.wait_for((READY, FAULT), limit)
    bench.log.info("%s after %d cycles, %d comparator decisions", STATE_NAMES[bench.state], bench.cycle,
                   bench.decisions_taken)
    return settled


async def check_locked(bench, expect_trim, band_searched=True):
    """READY and locked, with no error flag, a release near the target and the nearest band."""
    bench.check(bench.state == READY, f"ended in {STATE_NAMES[bench.state]}, not READY")
    status = await bench.read(STATUS)
    flags = await bench.read(FLAGS)
    bench.check(status & STATUS_LOCKED, "STATUS does not show lock")
    bench.check(flags == 0, f"FLAGS reads {flags:#04x}")
    bench.check(bench.release_errors, "the preset was never released")
    for error in bench.release_errors:
        bench.check(error is not None and abs(error) <= RELEASE_ERROR_LIMIT,
                    f"fb {100 * error:+.3f}% from the target at release" if error is not None
                    else "no fb edges before release")
    band = await bench.read(BAND_CODE)
    tap = await bench.read(START_CODE)
    error = signed8(await bench.read(BAND_ERROR))
    if band_searched:
        # A band counts as nearest within the counter's resolution.
        misses = [abs(band_frequency(bench.params, code) / bench.target_hz - 1) for code in range(16)]
        nearest = misses.index(min(misses))
        bench.check(abs(error) <= FAIL_COUNTS, f"band error of {error} counts")
        bench.check(misses[band] <= misses[nearest] + COUNT_RESOLUTION,
                    f"band {band} chosen, {nearest} is nearest the target")
    best_tap = min(range(8), key=lambda code: abs(tap_frequency(bench.params, band, code) / bench.target_hz - 1))
    bench.check(abs(tap - best_tap) <= 1, f"tap {tap} chosen, {best_tap} is nearest the target")
    count0 = signed8(await bench.read(COUNT0))
    count7 = signed8(await bench.read(COUNT7))
    chord = signed8(await bench.read(CHORD))
    bench.check(chord == count7 - count0, f"chord {chord} against counts {count0} and {count7}")
    bench.log.info("band %d (error %+d counts), tap %d, counts %+d and %+d, chord %+d", band, error, tap,
                   count0, count7, chord)
    if expect_trim:
        await check_trim(bench)


async def check_trim(bench, expect_saturated=False):
    """Trim results on the plant's own edges, and the readings against them."""
    codes = {name: await bench.read(address) for name, address in TRIM_CODES.items()}
    figures = edge_figures(bench.plant, codes)
    bench.log.info("trim codes %s", codes)
    bench.log.info("after trim: duty %.2f%% and %.2f%%, spacing error %+.2f ps, quadrature %.2f and %.2f deg, "
                   "gap %.1f ps", 100 * figures["duty0"], 100 * figures["duty180"], 1e12 * figures["spacing_s"],
                   figures["quadrature90_deg"], figures["quadrature270_deg"], 1e12 * figures["gap_s"])
    if expect_saturated:
        return figures
    for name in ("duty0", "duty180"):
        bench.check(abs(figures[name] - DUTY_TARGET) <= DUTY_TOLERANCE,
                    f"{name} {100 * figures[name]:.2f}% after trim")
    bench.check(abs(figures["spacing_s"]) <= SPACING_LIMIT_S,
                f"0/180 spacing {1e12 * figures['spacing_s']:+.2f} ps from half a period")
    for name in ("quadrature90_deg", "quadrature270_deg"):
        bench.check(abs(figures[name]) <= QUADRATURE_LIMIT_DEG, f"{name} {figures[name]:.2f} after trim")
    bench.check(figures["gap_s"] >= GAP_LIMIT_S, f"gap {1e12 * figures['gap_s']:.1f} ps")

    # readings after trim against the plant's duties
    readings = await bench.readings()
    for name, duty in (("D0", figures["duty0"]), ("D180", figures["duty180"])):
        read = 0.5 + (readings[name] - 511) / 4088
        bench.check(abs(read - duty) <= READING_LIMIT, f"{name} reads {100 * read:.2f}%, is {100 * duty:.2f}%")
    return figures


async def start(dut, params, target_hz=None):
    bench = Bench(dut, params, dut._log)
    bench.target_hz = target_hz or params.f_ref_hz * params.ratio
    dut._log.info("reference %.4f MHz, target %.4f GHz", params.f_ref_hz / 1e6, bench.target_hz / 1e9)
    await bench.begin()
    return bench


async def check_refresh(bench):
    """A reading on request in READY repeats the one after trim, with the monitor asleep after it."""
    before = await bench.readings()
    control = await bench.read(CONTROL)
    await bench.write(CONTROL, control | REFRESH)
    await bench.cycles(8)
    bench.check(bench.mon_en, "mon_en is low after a refresh request")
    waited = 0
    while await bench.read(CONTROL) & REFRESH and waited < REFRESH_CYCLES:
        await bench.cycles(256)
        waited += 256
    bench.check(waited < REFRESH_CYCLES, "the refresh request never cleared")
    await bench.cycles(4)
    bench.check(not bench.mon_en, "mon_en stays high after the reading")
    bench.check(bench.state == READY, f"{STATE_NAMES[bench.state]} after the reading")
    after = await bench.readings()
    moved = {name: after[name] - before[name] for name in before if abs(after[name] - before[name]) > 1}
    bench.check(not moved, f"readings moved on refresh: {moved}")
    bench.log.info("refresh after %d cycles, readings %s", waited, after)


async def cold_start(dut, reference_hz, refresh=False):
    bench = await start(dut, replace(base_params(), f_ref_hz=reference_hz))
    await calibrate(bench)
    await check_locked(bench, expect_trim=True)
    if refresh:
        await check_refresh(bench)
    finish(bench)


@cocotb.test()
async def cold_start_1560(dut):
    """Cold start to 1.56 GHz from 48.75 MHz"""
    await cold_start(dut, 48.75e6)


@cocotb.test()
async def cold_start_1600(dut):
    """Cold start to 1.60 GHz from 50 MHz, then a monitor reading on request"""
    await cold_start(dut, 50e6, refresh=True)


@cocotb.test()
async def cold_start_1640(dut):
    """Cold start to 1.64 GHz from 51.25 MHz"""
    await cold_start(dut, 51.25e6)


async def band_case(dut, params, target_hz, trimmed=False):
    bench = await start(dut, with_target(params, target_hz), target_hz)
    await calibrate(bench, ENABLE | (0 if trimmed else MANUAL_TRIM), trimmed=trimmed)
    await check_locked(bench, expect_trim=trimmed)
    finish(bench)
    return bench


@cocotb.test()
async def band_edge(dut):
    """Target 0.1 of a band step below band 9, where the search ends and stays"""
    params = base_params()
    upper, lower = band_frequency(params, 9), band_frequency(params, 10)
    await band_case(dut, params, upper - 0.1 * (upper - lower))


@cocotb.test()
async def band_neighbour(dut):
    """Target 0.1 of a band step above band 10, so that the fifth count moves the search on to it"""
    params = base_params()
    upper, lower = band_frequency(params, 9), band_frequency(params, 10)
    bench = await band_case(dut, params, lower + 0.1 * (upper - lower))
    bench.check(bench.band == 10, f"band {bench.band} kept, band 10 is nearest")
    finish(bench)


@cocotb.test()
async def band_midway(dut):
    """Target midway between two bands at the largest corner step, with no cal_fail"""
    params = largest_step_params()
    upper, lower = band_frequency(params, 7), band_frequency(params, 8)
    await band_case(dut, params, 0.5 * (upper + lower))


async def out_of_range(dut, params, band_expected):
    bench = await start(dut, params)
    await calibrate(bench, trimmed=False)
    flags = await bench.read(FLAGS)
    band = await bench.read(BAND_CODE)
    error = signed8(await bench.read(BAND_ERROR))
    bench.log.info("band %d, error %+d counts, FLAGS %#04x", band, error, flags)
    bench.check(bench.state == FAULT, f"ended in {STATE_NAMES[bench.state]}, not FAULT")
    bench.check(flags & CAL_FAIL, "cal_fail is not set")
    bench.check(not flags & LOCK_TIMEOUT, "lock_timeout is set, so acquisition ran")
    bench.check(band == band_expected, f"band {band}, not {band_expected}")
    bench.check(abs(error) > FAIL_COUNTS, f"band error of {error} counts with cal_fail")
    bench.check(not bench.release_errors, "the preset was released")
    finish(bench)


@cocotb.test()
async def above_band_0(dut):
    """Target of 1.76 GHz, faster than band 0 reaches, which must end in cal_fail"""
    await out_of_range(dut, named_params("above"), 0)


@cocotb.test()
async def below_band_15(dut):
    """Target of 1.44 GHz, slower than band 15 reaches, which must end in cal_fail"""
    await out_of_range(dut, named_params("below"), 15)


@cocotb.test()
async def residue_fast_end(dut):
    """Band search leaves the target near half a step above the band"""
    params = base_params()
    upper, lower = band_frequency(params, 6), band_frequency(params, 7)
    await band_case(dut, params, lower + 0.45 * (upper - lower))


@cocotb.test()
async def residue_slow_end(dut):
    """Band search leaves the target near half a step below the band"""
    params = base_params()
    upper, lower = band_frequency(params, 6), band_frequency(params, 7)
    await band_case(dut, params, upper - 0.45 * (upper - lower))


@cocotb.test()
async def far_tap(dut):
    """Tap 0 chosen right after counting tap 7, so the release must wait for the filter"""
    params = base_params()
    target = tap_frequency(params, 8, 0)
    bench = await start(dut, with_target(params, target), target)

    # band 8 set by hand puts the target a whole step from its middle
    await bench.write(CONTROL, MANUAL_BAND | MANUAL_TRIM)
    await bench.write(BAND_CODE, 8)
    await calibrate(bench, ENABLE | MANUAL_BAND | MANUAL_TRIM, trimmed=False)
    await check_locked(bench, expect_trim=False, band_searched=False)
    bench.check(await bench.read(START_CODE) == 0, "tap 0 was not chosen")
    finish(bench)


@cocotb.test()
async def relock(dut):
    """Loss of lock in READY, then auto relock through band search, trim kept"""
    params = base_params()
    bench = await start(dut, params)
    await calibrate(bench, ENABLE | AUTO_RELOCK)
    await check_locked(bench, expect_trim=True)
    codes = {name: await bench.read(address) for name, address in TRIM_CODES.items()}

    # restart the plant from rest at a target two bands away, beyond the varactor's reach
    stepped = with_target(params, band_frequency(params, 5))
    bench.log.info("plant restarted at a reference of %.4f MHz", stepped.f_ref_hz / 1e6)
    bench.restart_plant(stepped)
    bench.target_hz = stepped.f_ref_hz * stepped.ratio
    bench.release_errors = []
    lost = await bench.wait_for((harness.BAND,), 2000, step=16)
    bench.check(lost, "no relock started after the restart")
    flags = await bench.read(FLAGS)
    bench.check(flags & LOST, "loss of lock is not flagged")
    await bench.wait_for((READY, FAULT), CALIBRATION_CYCLES)
    bench.check(bench.state == READY, f"relock ended in {STATE_NAMES[bench.state]}")
    flags = await bench.read(FLAGS)
    bench.check(flags == LOST, f"FLAGS reads {flags:#04x} after relock, only the sticky loss expected")
    await bench.write(FLAGS, LOST)
    await check_locked(bench, expect_trim=False)
    after = {name: await bench.read(address) for name, address in TRIM_CODES.items()}
    bench.check(after == codes, f"trim codes changed in relock: {codes} to {after}")
    finish(bench)


@cocotb.test()
async def trim_mismatch(dut):
    """180 and 270 late by 15 ps, trimmed rising edges first, with 10 mV of comparator offset that the
    swapped reads must cancel"""
    params = with_comparator_offset(named_params("skew"), named_params("offset").comparator_offset_v)
    bench = await start(dut, params)
    await calibrate(bench)
    await check_locked(bench, expect_trim=True)
    finish(bench)


@cocotb.test()
async def trim_saturates(dut):
    """A 180 edge beyond the DAC's reach ends at a rail with trim_sat"""
    params = with_edge_errors(base_params(), spacing_s=-90e-12, late270_s=0.0)
    bench = await start(dut, params)
    await calibrate(bench)
    flags = await bench.read(FLAGS)
    code = await bench.read(TRIM_CODES["tr180"])
    bench.check(bench.state == READY, f"ended in {STATE_NAMES[bench.state]}, not READY")
    bench.check(flags == TRIM_SAT, f"FLAGS reads {flags:#04x}, trim_sat alone expected")
    bench.check(code in (0, 63), f"tr180 ends at {code}, not at a rail")
    await check_trim(bench, expect_saturated=True)
    finish(bench)


@cocotb.test()
async def bad_register_write(dut):
    """Refused writes change nothing but the refused flag"""
    bench = await start(dut, base_params())
    before = await bench.read_all()

    async def refused(address, data, what):
        await bench.write(address, data)
        after = await bench.read_all()
        bench.check(after[FLAGS] & REFUSED, f"{what} was not refused")
        changed = [hex(key) for key in after if key != FLAGS and after[key] != before[key]]
        bench.check(not changed, f"{what} changed {changed}")
        await bench.write(FLAGS, REFUSED)
        bench.check(not await bench.read(FLAGS) & REFUSED, "refused flag did not clear")

    async def accepted(address, data, what):
        await bench.write(address, data)
        bench.check(not await bench.read(FLAGS) & REFUSED, f"{what} was refused")
        bench.check(await bench.read(address) == data, f"{what} did not take")
        before.update(await bench.read_all())

    await refused(0x1B, 0x55, "a write to an absent address")
    await refused(0x1F, 0x01, "a write to the last address")
    await refused(STATUS, 0x00, "a write to STATUS")
    await refused(COUNT0, 0x12, "a write to COUNT0")
    await refused(CONTROL, 0x41, "a CONTROL write with a reserved bit")
    await refused(BAND_CODE, 0x05, "a band write without manual_band")
    await refused(TRIM_CODES["tr90"], 0x28, "a trim write without manual_trim")
    await accepted(CONTROL, MANUAL_BAND | MANUAL_START | MANUAL_TRIM, "manual control")
    await refused(BAND_CODE, 0x10, "band 16")
    await refused(START_CODE, 0x08, "tap 8")
    await refused(TRIM_CODES["tr90"], 0x40, "trim code 64")
    await refused(FLAGS, 0x20, "a FLAGS write with a reserved bit")
    await accepted(BAND_CODE, 0x05, "band 5")
    await accepted(START_CODE, 0x07, "tap 7")
    await accepted(TRIM_CODES["tr90"], 0x3F, "trim code 63")
    await bench.cycles(4)
    bench.check(int(dut.band.value) == 5, "band 5 did not reach the band port")
    bench.check(int(dut.start.value) == 7, "tap 7 did not reach the start port")
    bench.check(int(dut.tr90.value) == 63, "trim code 63 did not reach tr90")
    bench.check(bench.state not in (ACQUIRE, READY), "the logic left RESET without enable")
    finish(bench)

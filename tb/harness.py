"""Logic bench around the loop model"""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from model.plant import Plant

# sequencer states, as in STATUS
RESET, BIAS, BAND, START, ACQUIRE, TRIM, READY, FAULT = range(8)
STATE_NAMES = ("RESET", "BIAS", "BAND", "START", "ACQUIRE", "TRIM", "READY", "FAULT")

# register addresses
CONTROL, STATUS, FLAGS, BAND_CODE, START_CODE = 0x00, 0x01, 0x02, 0x03, 0x04
TRIM_CODES = {"tr0": 0x05, "tf0": 0x06, "tr90": 0x07, "tf90": 0x08,
              "tr180": 0x09, "tf180": 0x0A, "tr270": 0x0B, "tf270": 0x0C}
COUNT0, COUNT7, CHORD = 0x0D, 0x0E, 0x0F
READINGS = ("D0", "D90", "D180", "D270", "X01", "X12", "X23", "X30")
READING_LOW, READING_HIGH_D, READING_HIGH_X, BAND_ERROR = 0x10, 0x18, 0x19, 0x1A

# status and control bits
STATUS_LOCKED = 1 << 3
ENABLE, AUTO_RELOCK, MANUAL_BAND, MANUAL_START, MANUAL_TRIM, REFRESH = (1 << bit for bit in range(6))

# flag bits
CAL_FAIL, LOCK_TIMEOUT, TRIM_SAT, LOST, REFUSED = (1 << bit for bit in range(5))

TRIM_ORDER = ("tr0", "tf0", "tr90", "tf90", "tr180", "tf180", "tr270", "tf270")

# timing rules that the logic must keep
MONITOR_SETTLE_S = 2.0e-6
LADDER_SETTLE_S = 0.4e-6
TAP_SETTLE_CYCLES = 256
BAND_SETTLE_CYCLES = 64

# converter phase in which a comparator decision is taken
CONVERTER_DECIDE = 3


def signed8(value):
    return value - 256 if value & 0x80 else value


class Bench:
    """The logic in Icarus, clocked at the plant's reference, with fb, lock_err and the
    comparator driven from the plant. Broken timing rules are kept as failures."""

    def __init__(self, dut, params, log):
        self.dut = dut
        self.params = params
        self.plant = Plant(params)
        self.log = log
        self.failures = []
        self.reference_s = 1.0 / params.f_ref_hz

        self.cycle = 0
        self.state = RESET
        self.band = None
        self.start = None
        self.preset = True
        self.enabled = False
        self.mon_en = False
        self.gate = False
        self.band_changed = 0
        self.start_changed = 0
        self.fb_times = []
        self.release_errors = []

        self.trim_changed_ps = 0
        self.select_changed_ps = 0
        self.code_changed_ps = 0
        self.clock_rose_ps = 0
        self.mon_en_rose_ps = 0
        self.decisions = 0
        self.decisions_taken = 0
        self.serial = 0

    # checks
    def check(self, condition, message):
        if not condition:
            if len(self.failures) < 20:
                self.log.error("check failed: %s", message)
            self.failures.append(message)
        return condition

    # start-up
    async def begin(self):
        dut = self.dut
        dut.reference_half_fs.value = round(0.5e15 * self.reference_s)
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.lock_err_next.value = 0
        dut.reset_n.value = 0
        await Timer(round(4.5 * self.reference_s * 1e12), "ps")
        dut.reset_n.value = 1

        cocotb.start_soon(self.drive_plant())
        cocotb.start_soon(self.drive_comparator())
        cocotb.start_soon(self.watch(dut.trim_view.value_change, "trim_changed_ps"))
        cocotb.start_soon(self.watch(dut.select_view.value_change, "select_changed_ps"))
        cocotb.start_soon(self.watch(dut.code.value_change, "code_changed_ps"))
        cocotb.start_soon(self.watch(dut.comp_clk.rising_edge, "clock_rose_ps"))
        cocotb.start_soon(self.watch(dut.mon_en.rising_edge, "mon_en_rose_ps"))
        await self.cycles(4)

    async def watch(self, trigger, name):
        while True:
            await trigger
            setattr(self, name, get_sim_time("ps"))

    def restart_plant(self, params):
        """Carry on with a new plant from rest, for instance at another reference frequency."""
        self.params = params
        self.plant = Plant(params)
        self.reference_s = 1.0 / params.f_ref_hz
        self.dut.reference_half_fs.value = round(0.5e15 * self.reference_s)
        self.fb_times = []

    async def cycles(self, count):
        await Timer(round(count * self.reference_s * 1e15), "fs")

    # plant at every reference edge
    async def drive_plant(self):
        dut = self.dut
        edge = dut.clk_ref.rising_edge
        while True:
            await edge
            view = dut.plant_view.value
            if not view.is_resolvable:
                self.check(False, f"unknown plant inputs at cycle {self.cycle}: {view}")
                continue
            view = view.to_unsigned()
            gate = bool(view & 1)
            band = (view >> 2) & 15
            start = (view >> 6) & 7
            preset = bool(view >> 9 & 1)
            enabled = bool(view >> 10 & 1)
            mon_en = bool(view >> 11 & 1)
            state = view >> 12
            self.observe(state, band, start, preset, enabled, mon_en, gate)

            outputs = self.plant.step(band, start, preset, enabled)
            times = list(outputs.fb_edges)
            self.check(len(times) <= 2, f"{len(times)} fb edges in one reference period")
            dut.fb_first_fs.value = round(times[0] * 1e15) if times else 0
            dut.fb_second_fs.value = round(times[1] * 1e15) if len(times) > 1 else 0
            dut.fb_edges.value = min(len(times), 2)
            self.serial ^= 1
            dut.fb_serial.value = self.serial
            now = self.cycle * self.reference_s
            self.fb_times = (self.fb_times + [now + t for t in times])[-4:]

            dut.lock_err_next.value = int(bool(outputs.lock_err))
            self.cycle += 1

    def fb_frequency_error(self):
        """Relative frequency error of fb against the reference from the last fb edges."""
        if len(self.fb_times) < 2:
            return None
        period = (self.fb_times[-1] - self.fb_times[0]) / (len(self.fb_times) - 1)
        return self.reference_s / period - 1.0

    def observe(self, state, band, start, preset, enabled, mon_en, gate):
        if state != self.state:
            self.log.info("cycle %d: %s -> %s", self.cycle, STATE_NAMES[self.state], STATE_NAMES[state])
        if band != self.band:
            self.band_changed = self.cycle
        if start != self.start:
            self.start_changed = self.cycle

        # counts open only on a settled band and tap
        if gate and not self.gate:
            self.check(self.cycle - self.start_changed >= TAP_SETTLE_CYCLES,
                       f"count opened {self.cycle - self.start_changed} cycles after a tap change")
            self.check(self.cycle - self.band_changed >= BAND_SETTLE_CYCLES,
                       f"count opened {self.cycle - self.band_changed} cycles after a band change")

        # release only on a settled tap, and note the frequency error there
        if self.preset and not preset and enabled:
            self.check(self.cycle - self.start_changed >= TAP_SETTLE_CYCLES,
                       f"preset released {self.cycle - self.start_changed} cycles after a tap change")
            error = self.fb_frequency_error()
            self.release_errors.append(error)
            if error is not None:
                self.log.info("release at cycle %d on band %d tap %d, fb %+.3f%% from the target",
                              self.cycle, band, start, 100 * error)

        # the monitor sleeps while the loop acquires
        self.check(not (mon_en and state in (BAND, START, ACQUIRE)),
                   f"mon_en high in {STATE_NAMES[state]}")

        self.state, self.band, self.start, self.preset = state, band, start, preset
        self.enabled, self.mon_en, self.gate = enabled, mon_en, gate

    # comparator from the plant's monitor
    def trim_codes(self):
        value = self.dut.trim_view.value.to_unsigned()
        return {name: (value >> (6 * index)) & 63 for index, name in enumerate(TRIM_ORDER)}

    async def drive_comparator(self):
        dut = self.dut
        falling = dut.comp_clk.falling_edge
        while True:
            await falling
            await ReadOnly()
            now = get_sim_time("ps")
            select = dut.select_view.value.to_unsigned()
            selp, seln = select >> 4, select & 15
            code = dut.code.value.to_unsigned()
            trim = self.trim_codes()
            self.check(dut.mon_en.value == 1, "comparator clocked while mon_en is low")

            # The clock also falls ahead of every code change. Only a decision that the converter
            # takes must keep the settling rules.
            if dut.dut.converter.phase.value == CONVERTER_DECIDE:
                since_trim = (now - self.trim_changed_ps) * 1e-12
                since_select = (now - self.select_changed_ps) * 1e-12
                since_code = (now - self.code_changed_ps) * 1e-12
                self.check(since_trim >= MONITOR_SETTLE_S,
                           f"decision {since_trim * 1e6:.2f} us after a trim change")
                self.check(since_select >= MONITOR_SETTLE_S,
                           f"decision {since_select * 1e6:.2f} us after a selector change")
                self.check(since_code >= LADDER_SETTLE_S,
                           f"decision {since_code * 1e6:.3f} us after a code change")
                self.check(self.code_changed_ps < self.clock_rose_ps,
                           "ladder code changed while the comparator sampled it")
                self.check((now - self.mon_en_rose_ps) * 1e-12 >= MONITOR_SETTLE_S,
                           "decision before the monitor woke")
                self.check(selp ^ seln == 1, f"selectors {selp} and {seln} are not a channel and its complement")
                self.decisions_taken += 1
            decision = bool(self.plant.decide(trim, selp, seln, code))
            self.decisions += 1
            await Timer(1, "ps")
            dut.decision_next.value = int(decision)
            dut.decision_serial.value = self.decisions & 1

    # register port
    async def write(self, address, data):
        dut = self.dut
        await dut.clk_ref.falling_edge
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await dut.clk_ref.falling_edge
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await dut.clk_ref.falling_edge
        dut.reg_address.value = address
        await dut.clk_ref.falling_edge
        return dut.reg_read_data.value.to_unsigned()

    async def read_all(self):
        """Every register, by address."""
        return {address: await self.read(address) for address in range(32)}

    async def readings(self):
        """The eight monitor readings in half ladder steps."""
        high_d = await self.read(READING_HIGH_D)
        high_x = await self.read(READING_HIGH_X)
        high = high_d | high_x << 8
        values = {}
        for index, name in enumerate(READINGS):
            low = await self.read(READING_LOW + index)
            values[name] = low | ((high >> (2 * index)) & 3) << 8
        return values

    # waiting for the sequencer
    async def wait_for(self, states, limit_cycles, step=64):
        """Run until the sequencer is in one of STATES, or LIMIT_CYCLES pass."""
        waited = 0
        while self.state not in states and waited < limit_cycles:
            await self.cycles(step)
            waited += step
        return self.state in states

"""Model bench measurements on known waveforms"""

import numpy as np
import pytest

from benches import spice
from benches.blocks import bias_lines, clocked_delay, cycle_charges, settled_charge
from benches.model import worst_lock
from measure.edges import EdgeError
from model.linear import ModelError
from model.response import LockCase

PERIOD = 20e-9
PUMP_A = 400e-6
RESET = 230e-12


def pump_record(errors):
    """Pump current of up and dn pulses at 400 uA, one pair a cycle, on a 1 ps grid."""
    time = np.arange(0, (len(errors) + 1) * PERIOD, 1e-12)
    current = np.zeros_like(time)
    ref = PERIOD / 2 + PERIOD * np.arange(len(errors))
    fb = ref + np.array(errors)
    for r, f in zip(ref, fb):
        end = max(r, f) + RESET
        current += PUMP_A * ((time >= r) & (time < end))
        current -= PUMP_A * ((time >= f) & (time < end))
    return time, current, ref, fb


def test_cycle_charges_of_known_pulses():
    print("fb 300 ps late gives 120 fC, 100 ps early -40 fC, on time nothing")
    errors = [300e-12, -100e-12, 0.0]
    time, current, ref, fb = pump_record(errors)
    measured, charges = cycle_charges(time, current, ref, fb, PERIOD)
    assert measured == pytest.approx(errors, abs=1e-18)
    assert charges == pytest.approx([120e-15, -40e-15, 0.0], abs=0.5e-15)


def test_cycle_charges_needs_paired_and_covered_cycles():
    time, current, ref, fb = pump_record([100e-12, 0.0])
    with pytest.raises(EdgeError, match="do not pair"):
        cycle_charges(time, current, ref, fb[:1], PERIOD)
    with pytest.raises(EdgeError, match="half a period"):
        cycle_charges(time, current, ref, fb + 11e-9, PERIOD)
    with pytest.raises(EdgeError, match="does not cover"):
        cycle_charges(time[:15000], current[:15000], ref, fb, PERIOD)


def test_settled_charge_ignores_the_ripple():
    print("1.2 pF charged by 25 mV under 2 mA of ripple at twice 1.6 GHz")
    time = np.arange(0, 52e-9, 2e-12)
    ripple = 2e-3 * np.sin(2 * np.pi * 3.2e9 * time)
    tau = 6e-9
    step = np.where(time >= 16e-9, 1.2e-12 * 25e-3 / tau * np.exp(-(time - 16e-9) / tau), 0.0)
    edges = 1 / 1.6e9 * np.arange(80, 84) + 0.1e-9
    charge = settled_charge(time, ripple + step, 15e-9, edges)
    assert charge == pytest.approx(30e-15 * (1 - np.exp(-(edges[0] - 16e-9) / tau)), rel=0.01)
    with pytest.raises(EdgeError):
        settled_charge(time, ripple, 15e-9, edges[:3])


def test_clocked_delay_from_the_latest_clock_edge():
    clock = 0.5e-9 + 2.5e-9 * np.arange(40)
    fb = clock[[8, 16, 24]] + 370e-12
    assert clocked_delay(clock, fb) == pytest.approx(370e-12)
    with pytest.raises(EdgeError, match="steady"):
        clocked_delay(clock, np.array([clock[8] + 370e-12, clock[16] + 400e-12]))
    with pytest.raises(EdgeError, match="before the first clock"):
        clocked_delay(clock, np.array([0.1e-9, clock[8]]))


NETLIST = """* cells
.subckt bias en ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset
+ start0 start1 start2 vdd vss
.ends bias
"""


def test_bias_is_wired_by_port_name():
    lines = bias_lines(NETLIST)
    print(lines[0])
    assert lines[0] == ("xbias tie_hi ibias ib_vco ib_div2 ib_qdiv ib_comp vpreset tie_hi tie_hi tie_lo "
                        "vdd 0 bias")
    assert len(lines) == 5
    with pytest.raises(spice.SpiceError, match="port vref_out"):
        bias_lines(NETLIST.replace("vpreset", "vref_out"))
    with pytest.raises(spice.SpiceError, match="no subcircuit bias"):
        bias_lines("* empty\n")


def test_worst_lock_in_both_orders():
    print("settling 2.1 and 3.4 us with 0 and 2 slips, either order; an unsettled case counts as the run")
    short = LockCase(0.0025, 1e-9, 2.1e-6, 0.0, 0)
    long = LockCase(-0.0025, 3e-9, 3.4e-6, 0.0, 2)
    for cases in ([short, long], [long, short]):
        assert worst_lock(cases, 12e-6) == (3.4e-6, 2)
    never = LockCase(0.0025, 5e-9, None, 0.0, 1)
    assert worst_lock([short, never], 12e-6) == (12e-6, 1)
    with pytest.raises(ModelError):
        worst_lock([], 12e-6)

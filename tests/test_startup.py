"""Start-up from power-up (benches.startup): the block reaches its intended operating point from 0 V at the
cold slow corner, a block held off that state is reported as not started, and the verdict's gates."""
import pytest

from ocfilter.benches import startup
from ocfilter.points import Point

COLD_SLOW = Point("ss", -40.0, 1.1)  # least headroom and the slowest (PTAT, 22 % low) bias: the worst to start
TARGET = {n: 0.5 for n in startup.WATCH}


@pytest.mark.spice
def test_the_block_starts_from_power_up_at_the_cold_slow_corner():
    r = startup.run(COLD_SLOW)
    assert r.ok, r.failures
    assert abs(r.final["vcn"] - r.target["vcn"]) < startup.V_TOL_V and r.final["vcn"] > 0.5  # not collapsed
    assert r.i_supply_a == pytest.approx(r.i_supply_op_a, rel=startup.I_TOL)


@pytest.mark.spice
def test_a_block_held_off_its_state_is_not_reported_started():
    # planted fault (bench only): 20 nA drawn from the cascode-gate line, a few times what its replica carries
    r = startup.run(COLD_SLOW, netlist_extra="IFAULT x1.vcn 0 DC 20n")
    assert not r.ok
    assert any(f.startswith("vcn ends at") for f in r.failures), r.failures


@pytest.mark.parametrize("node", ["vcn", "lift", "p"])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_node_just_past_its_tolerance_fails_and_just_inside_passes(node, sign):
    drift = {n: 0.0 for n in startup.WATCH}
    inside = dict(TARGET, **{node: 0.5 + sign * 0.98 * startup.V_TOL_V})
    past = dict(TARGET, **{node: 0.5 + sign * 1.02 * startup.V_TOL_V})
    assert startup.verdict(inside, drift, TARGET, 1e-7, 1e-7) == []
    assert len(startup.verdict(past, drift, TARGET, 1e-7, 1e-7)) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_current_and_drift_gates(sign):
    drift = {n: 0.0 for n in startup.WATCH}
    assert startup.verdict(TARGET, drift, TARGET, 1e-7 * (1 + sign * 0.98 * startup.I_TOL), 1e-7) == []
    assert startup.verdict(TARGET, drift, TARGET, 1e-7 * (1 + sign * 1.02 * startup.I_TOL), 1e-7)
    moving = dict(drift, vr=1.02 * startup.V_DRIFT_V)
    assert startup.verdict(TARGET, moving, TARGET, 1e-7, 1e-7) == [
        f"vr still moves {1.02 * startup.V_DRIFT_V * 1e3:.2f} mV in the last {startup.SETTLE_WINDOW_S * 1e3:g} ms"]
    assert startup.verdict(TARGET, dict(drift, vr=0.98 * startup.V_DRIFT_V), TARGET, 1e-7, 1e-7) == []
    missing = {k: v for k, v in TARGET.items() if k != "lift"}
    assert startup.verdict(missing, drift, TARGET, 1e-7, 1e-7) == ["node lift not recorded"]

from pathlib import Path

import numpy as np
import pytest

from measure import decisions
from measure.common import MeasureError

ROOT = Path(__file__).parent.parent
SUPPLY = 1.8
LSB = 0.05


def subcircuits(path):
    """Instance lines of every subcircuit of a netlist, by subcircuit name ('' for the top level)."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, name = {"": {}}, ""
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": [word for word in words[2:] if "=" not in word and word != "params:"]}
        elif words[0].lower() == ".ends":
            name = ""
        elif words[0][0] in "Xx":
            found[name][words[0]] = words[1:]
    return found


def gate_to_drain(cells, cell, device):
    """Gate and drain of a transistor, which a common-source stage inverts from one to the other."""
    drain, gate, _, _, model = cells[cell][device][:5]
    assert "fet" in model, f"{cell} {device} is not a transistor"
    return gate, drain


def test_q_is_high_above_the_threshold():
    top = subcircuits("bench/th.sp")[""]
    array = subcircuits("netlist/preamp_array.sp")
    cells = subcircuits("netlist/slice.sp")

    # XPRE takes VFP from vop, and slice k takes op k and on k and drives q k
    pre = dict(zip(array["preamp_array"]["ports"], top["XPRE"][:-1]))
    assert pre["VFP"] == "vop" and pre["R1"] == "r1" and pre["OP5"] == "op5"
    assert top["XS5"][:5] == ["op5", "on5", "clke", "q5", "qb5"]

    # preamp k is stage-1 instance k + 1 on taps k and 16 - k, and stage-2 instance k
    stage1 = dict(zip(array["preamp_stage1"]["ports"], array["preamp_array"]["X1_6"][:-1]))
    assert stage1["INP"] == "VFP" and stage1["REFP"] == "R5" and stage1["REFN"] == "R11"
    stage2 = dict(zip(array["preamp_stage2"]["ports"], array["preamp_array"]["X2_5"][:-1]))
    assert (stage2["INP"], stage2["INN"]) == (stage1["OP"], stage1["ON"])
    assert (stage2["OP"], stage2["ON"]) == ("OP5", "ON5")

    # VFP to Q, one inversion a stage: stage 1, stage 2, input pair, latch release, buffer, NOR
    path = [(array, "preamp_stage1", "XA1", "INP", "ON"),
            (array, "preamp_stage2", "XC1", "INN", "OP"),
            (cells, "slice", "XP1A", "IP", "FN"),
            (cells, "slice", "XMR1", "FN", "LP"),
            (cells, "slice", "XLBN", "LP", "BP"),
            (cells, "slice", "XQN1", "BP", "Q")]
    for netlist, cell, device, gate, drain in path:
        assert gate_to_drain(netlist, cell, device) == (gate, drain)

    # the threshold's tap reaches the other side, also inverted in stage 1
    assert gate_to_drain(array, "preamp_stage1", "XA2") == ("REFP", "OP")
    assert gate_to_drain(array, "preamp_stage2", "XC2") == ("INP", "ON")

    # an even count of inversions from VFP, so Q rises with VFP - VFN against Rk - R16-k
    assert decisions.Q_HIGH_ABOVE == (len(path) % 2 == 0)


def test_thresholds_rise_with_the_thermometer_index():
    # R16 follows REFP, the higher reference, so taps[k] - taps[16 - k] rises with k, and the
    # encoder pads the thermometer with T0 = 1 below and T16 = 0 above
    ladder = subcircuits("netlist/ladder.sp")["ladder"]
    assert ladder["XFP"][1:3] == ["REFP", "R16"]
    assert ladder["XFN"][1:3] == ["REFN", "R0"]
    assert "{1'b0, sampled, 1'b1}" in (ROOT / "rtl/encoder.sv").read_text()
    assert decisions.Q_HIGH_ABOVE


def test_read_instants_follow_the_evaluation_phase():
    edges = np.array([1.0, 3.5, 6.0]) * 1e-9
    falls = edges + 1.4e-9
    clkd = falls + 0.45e-9
    reads = decisions.read_instants(edges[:2], edges, falls, clkd)
    assert reads == pytest.approx(clkd[:2], abs=1e-15)

    # CLKD rising after the next evaluation edge is not in the reset phase
    with pytest.raises(MeasureError, match="after the next evaluation edge"):
        decisions.read_instants(edges[:2], edges, falls, falls + 1.2e-9)
    with pytest.raises(MeasureError, match="no edge"):
        decisions.read_instants(edges, edges, falls, clkd[:2])


def test_latch_states_need_opposite_rails():
    time = np.arange(6) * 1e-9
    q = np.array([1.8, 0.0, 0.9, 1.8, 0.1, 1.7])
    qb = np.array([0.0, 1.8, 0.9, 1.8, 1.75, 0.3])
    states = decisions.latch_states(time, q, qb, time, SUPPLY)
    assert states.tolist() == [1, 0, -1, -1, 0, -1]
    with pytest.raises(MeasureError, match="non-finite"):
        decisions.latch_states(time, np.full(6, np.nan), qb, time, SUPPLY)


def right_states(held, thresholds):
    return np.array([[1 if value > threshold else 0 for value in held] for threshold in thresholds])


def test_decision_errors_count_clear_inputs_only():
    thresholds = [-0.05, 0.0, 0.05]
    held = np.array([-0.1, -0.02, 0.01, 0.03, 0.09])
    states = right_states(held, thresholds)
    # 0.01 V is 0.2 LSB from threshold 0.0, so that decision is not judged
    assert decisions.decision_errors(held, thresholds, states, LSB) == (0, 14)
    states[1, 2] = 0
    assert decisions.decision_errors(held, thresholds, states, LSB) == (0, 14)
    # a wrong decision and one off the rails count, on either side of the threshold
    states[0, 0] = 1
    states[2, 4] = -1
    assert decisions.decision_errors(held, thresholds, states, LSB) == (2, 14)


def test_swapped_polarity_is_all_wrong():
    thresholds = [-0.05, 0.0, 0.05]
    held = np.array([-0.1, -0.02, 0.03, 0.09])
    swapped = 1 - right_states(held, thresholds)
    assert decisions.decision_errors(held, thresholds, swapped, LSB) == (12, 12)


def test_garbled_decisions_fail():
    thresholds = [-0.05, 0.0, 0.05]
    held = np.array([-0.1, -0.02, 0.03, 0.09])
    states = right_states(held, thresholds)
    with pytest.raises(MeasureError, match="shape"):
        decisions.decision_errors(held, thresholds, states[:2], LSB)
    with pytest.raises(MeasureError, match="non-finite"):
        decisions.decision_errors(np.array([-0.1, np.nan, 0.03, 0.09]), thresholds, states, LSB)
    with pytest.raises(MeasureError, match="clear"):
        decisions.decision_errors(np.array([0.001]), [0.0], np.array([[1]]), LSB)

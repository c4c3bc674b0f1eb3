import math

import pytest

from spalm import model
from spalm.model import ModelError

TOP = """\
.include spalm_core.sp
* wires
.subckt blk_wires vss a
ca a vss 10f
.ends blk_wires
.subckt spalm vdd vss a b
xone vdd vss a n1 blk $ first block
xtwo vdd vss n1
+ b blk
xcoil a b vdd coil l=9n q=10
xw vss a blk_wires
.ends spalm
"""

PORTS = {"blk": ["vdd", "vss", "in", "out"], "coil": ["a", "b", "ct"], "blk_wires": ["vss", "a"]}


# NETLIST TEXT

def test_logical_lines_join_continuations_and_drop_comments():
    lines = model.logical_lines(TOP)
    assert "xtwo vdd vss n1 b blk" in lines
    assert "xone vdd vss a n1 blk" in lines
    assert not any(line.startswith("*") for line in lines)


def test_continuation_with_nothing_before_fails():
    with pytest.raises(ModelError, match="continuation"):
        model.logical_lines("+ a b\n")


def test_subckt_ports_leave_parameters_out():
    ports = model.subckt_ports(".subckt coil a b ct l=5n q=10\n.ends\n")
    assert ports == {"coil": ["a", "b", "ct"]}


def test_top_instances():
    instances = model.top_instances(TOP)
    assert [name for name, *_ in instances] == ["xone", "xtwo", "xcoil", "xw"]
    assert instances[2] == ("xcoil", ["a", "b", "vdd"], "coil", ["l=9n", "q=10"])


def test_top_instances_fail_without_the_subcircuit():
    with pytest.raises(ModelError, match="no complete subcircuit spalm"):
        model.top_instances(".subckt other a\n.ends\n")
    with pytest.raises(ModelError, match="no subcircuit instance"):
        model.top_instances(".subckt spalm a\nr1 a 0 1k\n.ends\n")


def test_instance_lines_rename_by_instance_and_port():
    lines = model.instance_lines(model.top_instances(TOP), PORTS,
                                 {"xcoil": {"ct": "coil_ct"}, "xtwo": {"in": "probe"}})
    assert "xcoil a b coil_ct coil l=9n q=10" in lines
    # vss goes to ground, and only the named port of the named instance moves
    assert "xtwo vdd 0 probe b blk" in lines
    assert "xone vdd 0 a n1 blk" in lines


def test_instance_lines_drop_blocks():
    lines = model.instance_lines(model.top_instances(TOP), PORTS, drop=("blk",))
    assert [line.split()[0] for line in lines] == ["xcoil", "xw"]


@pytest.mark.parametrize("renames, ports, message", [
    ({"xnone": {"ct": "x"}}, PORTS, "no instance xnone"),
    ({"xcoil": {"nope": "x"}}, PORTS, "coil has no port nope"),
    ({}, {"blk": ["vdd", "vss", "in", "out"], "coil": ["a", "b"], "blk_wires": ["vss", "a"]},
     "xcoil has 3 nodes but coil has 2 ports"),
    ({}, {"coil": ["a", "b", "ct"], "blk_wires": ["vss", "a"]}, "no subcircuit blk"),
])
def test_instance_lines_reject(renames, ports, message):
    with pytest.raises(ModelError, match=message):
        model.instance_lines(model.top_instances(TOP), ports, renames)


def test_definitions_drop_includes_only():
    text = model.definitions(TOP)
    assert ".include" not in text
    assert ".subckt blk_wires vss a" in text


# ESTIMATE

def frequencies(base=2.5e9):
    # +2% of Miller tail current lowers the frequency 5 MHz, +2% of the
    # cross-coupled tail raises it 4 MHz, +10 mV on vbm raises it 0.1 MHz
    return {"nominal": base,
            "itune_up": base - 5e6, "itune_down": base + 5e6,
            "itail_up": base + 4e6, "itail_down": base - 4e6,
            "vbm_up": base + 0.1e6, "vbm_down": base - 0.1e6}


def test_sensitivities_from_central_differences():
    slopes = model.sensitivities(frequencies())
    assert slopes["tune"] == pytest.approx(-10e6 / (2 * model.STEP))
    assert slopes["xcp_tail"] == pytest.approx(8e6 / (2 * model.STEP))
    assert slopes["gate_bias"] == pytest.approx(0.2e6 / (2 * model.VBM_STEP))


def test_estimate_sums_its_terms():
    operating = {"miller_tail": 2e-3, "xcp_tail": 3.5e-3}
    noise = {"miller_total": 5e-11, "miller_bench": 3e-11,          # 40 pA own, 2e-8 relative
             "xcp_total": 3.5e-11, "xcp_bench": 0.0,                # 1e-8 relative
             "gate_total": 5e-9, "gate_bench": 0.0,
             "gate_difference": 4e-9 * 2 ** 0.5,                    # sqrt(17) nV common
             "tank_total": 5e-12, "tank_bench": 0.0}
    tank = {"loss": 2e-3, "q": 3.0, "loop_gain": 2.5}
    figures = dict(model.estimate(operating, noise, tank, model.sensitivities(frequencies()),
                                  2.5e9, 0.8, 300.0))
    assert figures["tune_noise_ppb"] == pytest.approx(20.0)
    assert figures["xcp_tail_noise_ppb"] == pytest.approx(10.0)
    terms = [figures[name] for name in ("pn_core_dbc_hz", "pn_tune_dbc_hz",
                                        "pn_xcp_tail_dbc_hz", "pn_gate_bias_dbc_hz")]
    total = 10 * math.log10(sum(10 ** (term / 10) for term in terms))
    assert figures["pn_1mhz_dbc_hz"] == pytest.approx(total)
    # the tune path dominates: 5 Hz/rtHz of frequency noise is -109 dBc/Hz
    assert figures["pn_tune_dbc_hz"] == pytest.approx(-109.03, abs=0.01)
    assert figures["k_tune_mhz"] == pytest.approx(-250)

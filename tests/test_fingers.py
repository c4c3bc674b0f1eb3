import pytest

from spalm.fingers import FingerError, join_fingers, main

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=1.8 ps=10.36 w=10 l=1
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.5 ps=10.3 w=10 l=2
X3 d s s vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1
X4 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X5 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X6 d s vss sky130_fd_pr__res_high_po_0p35 l=21
X7 d g s vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1
Cw0 d vss 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_join_in_either_orientation():
    joined = devices(join_fingers(EXTRACTED))
    # X0, X1 (drain and source swapped) and X7 are one device of three fingers
    assert joined["X0"] == ("X0 d g s vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 "
                            "ad=5.1 as=5.4 pd=31.02 ps=31.08")
    assert "X1" not in joined and "X7" not in joined


def test_other_length_gate_or_role_stays_apart():
    joined = devices(join_fingers(EXTRACTED))
    assert "w=10 l=2 nf=1" in joined["X2"]
    assert joined["X3"].startswith("X3 d s s vss")
    # a MOS capacitor, source and drain on one net, joins with its twin only
    assert "w=10 l=10 nf=2" in joined["X4"] and "X5" not in joined


def test_other_lines_are_kept():
    text = join_fingers(EXTRACTED)
    assert "X6 d s vss sky130_fd_pr__res_high_po_0p35 l=21" in text
    assert "Cw0 d vss 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt cell d g s vss"
    assert text.splitlines()[-1] == ".ends cell"


def test_garbled_values_fail():
    with pytest.raises(FingerError, match="not a number"):
        join_fingers("X0 d g s vss sky130_fd_pr__nfet_01v8 w=ten l=1\n")
    with pytest.raises(FingerError, match="no l"):
        join_fingers("X0 d g s vss sky130_fd_pr__nfet_01v8 w=10\n")
    with pytest.raises(FingerError, match="continuation"):
        join_fingers("X0 d g s vss sky130_fd_pr__nfet_01v8\n+ w=10 l=1\n")


def test_main_fails_clearly(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing.spice" in capsys.readouterr().err
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert "no subcircuit" in capsys.readouterr().err
    assert main([]) == 2


def test_main_writes_the_joined_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    assert main([str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    assert "nf=3" in (tmp_path / "out" / "cell.spice").read_text()


@pytest.mark.parametrize("text, value", [
    ("1.11888k", 1118.88), ("194.39999", 194.39999), ("2.5u", 2.5e-6), ("3meg", 3e6),
    ("1e-3", 1e-3), ("4M", 4e-3), ("-0.5", -0.5)])
def test_spice_numbers(text, value):
    from spalm.fingers import spice_number
    assert spice_number(text, "x", "") == pytest.approx(value)


@pytest.mark.parametrize("text", ["ten", "1.2.3", "5x", "", "k"])
def test_spice_numbers_reject(text):
    from spalm.fingers import spice_number
    with pytest.raises(FingerError, match="not a number"):
        spice_number(text, "x", "line")

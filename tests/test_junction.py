# ==========================================================================================
# test_junction.py  junction rule and the netlists' device lines
# ==========================================================================================
import subprocess

import pytest

from bench import junction, spicelib

CASES = junction.ROOT / "tests" / "cases" / "junction"


def test_every_transistor_carries_the_rule():
    for path in junction.NETLISTS:
        assert junction.check(path.read_text(), path.name) == []


def test_rule_gives_a_diffusion_half_a_gate_pitch_long():
    area, perimeter = junction.rule(junction.RULE.read_text())
    assert area(4) == pytest.approx(4 * 27e-9 * 27e-9, rel=1e-9)
    assert perimeter(4) == pytest.approx(2 * (4 * 27e-9 + 27e-9), rel=1e-9)
    assert perimeter(1) < perimeter(4)


@pytest.mark.parametrize("case, word, count", [("missing_pdej", "lacks pdej", 1), ("narrow_side", "adej/pdej", 1),
                                               ("unpaired_zero", "no other device carries", 2),
                                               ("garbled_line", "not read", 1)])
def test_device_lines_off_the_rule_are_named(case, word, count):
    faults = junction.check((CASES / f"{case}.sp").read_text(), case)
    assert len(faults) == count and all(word in fault for fault in faults)


def test_stack_counted_once_passes():
    assert junction.check((CASES / "stack.sp").read_text()) == []


@pytest.mark.parametrize("case", ["rule_no_perimeter", "rule_garbled"])
def test_missing_or_garbled_rule_fails(case):
    with pytest.raises(junction.JunctionError):
        junction.rule((CASES / f"{case}.sp").read_text())


def test_empty_rule_fails():
    with pytest.raises(junction.JunctionError):
        junction.rule("")


def test_kit_model_takes_the_rule(tmp_path):
    # A 4-fin drain at zero bias holds CJS*area + CJSWS*perimeter of the model's defaults.
    spicelib.spiceinit(tmp_path)
    deck = tmp_path / "junction.sp"
    deck.write_text("\n".join([
        "* drain junction of a 4-fin device",
        f".include {spicelib.kit()}/models/ngspice/7nm_TT.pm",
        f'.include "{junction.RULE}"',
        "Vd d 0 0", "Vg g 0 0",
        "N1 d g 0 0 nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}",
        ".control", "op", "echo cjdt = $&@n1[cjdt]", ".endc", ".end"]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = [line.split("=")[1] for line in done.stdout.split("\n") if line.startswith("cjdt")]
    assert len(found) == 1
    expected = 5e-4 * 4 * 27e-9 * 27e-9 + 5e-10 * 2 * (4 * 27e-9 + 27e-9)
    assert float(found[0]) == pytest.approx(expected, rel=0.01)

"""Tests of the latch-up and wide-metal rule script."""

import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
MAKER = ROOT / "tests" / "cases" / "make_rule_cases.py"

FIGURE = re.compile(r"^(\w+) = (\d+)$")


def load_maker():
    spec = importlib.util.spec_from_file_location("make_rule_cases", MAKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MAKER_MODULE = load_maker()
CASES = {case.name: case for case in MAKER_MODULE.CASES}
WIDE_LAYERS = sorted({rule.layer.lower() for rule in MAKER_MODULE.RULES})


def python_exe():
    # the scripts run in a subprocess, under the test's own Python, which must have klayout
    if importlib.util.find_spec("klayout") is None:
        pytest.fail(f"{sys.executable} has no klayout module; install requirements.txt")
    return sys.executable


def run_rules(*args):
    return subprocess.run([python_exe(), str(RULES), *map(str, args)], capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def expected_figures(case):
    expected = {"latchup_violations": 0}
    expected.update({f"wide_metal_violations_{layer}": 0 for layer in WIDE_LAYERS})
    expected.update(case.expected)
    expected["wide_metal_violations"] = sum(
        count for name, count in expected.items() if name.startswith("wide_metal_violations_"))
    return expected


@pytest.fixture(scope="module")
def case_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    result = subprocess.run([python_exe(), str(MAKER), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip())
    return folder


@pytest.mark.parametrize("name", list(CASES))
def test_known_counts(case_folder, name):
    case = CASES[name]
    top = ["--top", "case"] if case.spare else []
    result = run_rules(case_folder / f"{name}.gds", *top)
    assert result.returncode == 0, result.stderr

    found = figures(result.stdout)
    flagged = " ".join(f"{key}={value}" for key, value in found.items() if value)
    print(f"{name}: {flagged or 'none flagged'}")
    assert found == expected_figures(case), result.stdout


def test_strict_exit(case_folder):
    flagged = next(name for name, case in CASES.items() if any(case.expected.values()) and not case.spare)
    clean = next(name for name, case in CASES.items() if not any(case.expected.values()) and not case.spare)
    assert run_rules(case_folder / f"{flagged}.gds", "--strict").returncode == 3
    assert run_rules(case_folder / f"{clean}.gds", "--strict").returncode == 0


def test_every_rule_and_layer_has_a_violating_case():
    flagged = {name for case in CASES.values() for name, count in case.expected.items() if count}
    assert flagged == {"latchup_violations"} | {f"wide_metal_violations_{layer}" for layer in WIDE_LAYERS}


def test_several_top_cells_need_a_name(case_folder):
    result = run_rules(case_folder / "m2_second_top.gds")
    assert result.returncode != 0
    assert "top cells" in result.stderr and "--top" in result.stderr


def test_missing_top_cell(case_folder):
    result = run_rules(case_folder / "m1_notch.gds", "--top", "nocell")
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr


def test_missing_file(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run_rules(path)
    assert result.returncode != 0
    assert "empty file" in result.stderr


def test_random_bytes(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run_rules(path)
    assert result.returncode != 0
    assert "rules:" in result.stderr and "Traceback" not in result.stderr


def test_gds_header_with_noise_after_it(case_folder, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((case_folder / "m1_notch.gds").read_bytes()[:6] + random.Random(11).randbytes(4096))
    result = run_rules(path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


@pytest.mark.parametrize("fraction", [0.3, 0.6, 0.9])
def test_truncated_gds(case_folder, tmp_path, fraction):
    whole = (case_folder / "m1_notch.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:int(len(whole) * fraction)])
    result = run_rules(path)
    print(f"truncated at {fraction:.0%}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "can't read" in result.stderr

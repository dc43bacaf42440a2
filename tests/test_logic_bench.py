"""Result parsing of the logic bench."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

HEAD = "<?xml version='1.0' encoding='utf-8'?>\n<testsuites name=\"cocotb tests\">"
PASSED = ('<testcase classname="test_lacus_ctrl" name="{}" time="0.7"><properties>'
          '<property name="cocotb" value="True" /></properties></testcase>')
CRASHED = ('<testcase classname="test_lacus_ctrl" name="{}" time="0.1"><properties /><failure '
           'message="Test failed with RANDOM_SEED=1" /></testcase>')


def junit(folder, name, cases):
    """A cocotb results file with (name, passed) cases."""
    body = "".join(PASSED.format(case) if passed else CRASHED.format(case) for case, passed in cases)
    path = folder / f"{name}.xml"
    path.write_text(f'{HEAD}<testsuite name="{name}" tests="{len(cases)}">{body}</testsuite></testsuites>\n')
    return path


def checks_file(folder, lines):
    path = folder / "checks.jsonl"
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))
    return path


def check(case, passed, **figures):
    return dict(case=case, check="outputs equal the controller's in every period", passed=passed, detail="", **figures)


def reset(unknown):
    return check("reset_outputs", unknown == 0, unknown_outputs=unknown)


def test_clean_run_counts(tmp_path):
    cases = logic.parse_junit(junit(tmp_path, "cases", [("lock_tt", True), ("tspc_phases", True),
                                                        ("reset_outputs", True)]))
    checks = logic.parse_checks(checks_file(tmp_path, [check("lock_tt", True), check("tspc_phases_0", True),
                                                      check("tspc_phases_1", True), reset(0)]))
    summary = logic.summarise(cases, checks)
    assert (summary["cases"], summary["failures"], summary["unknown_outputs"]) == (3, 0, 0)


def test_failed_checks_and_crashes_add(tmp_path):
    cases = logic.parse_junit(junit(tmp_path, "cases", [("lock_tt", True), ("lock_ss", False),
                                                        ("reset_outputs", True)]))
    checks = logic.parse_checks(checks_file(tmp_path, [check("lock_tt", False), check("lock_tt", False),
                                                      check("lock_ss", True), reset(16)]))
    summary = logic.summarise(cases, checks)
    assert summary["failures"] == 2 + 1 + 1
    assert summary["crashed"] == ["lock_ss"]
    assert summary["unknown_outputs"] == 16


def test_case_without_checks_fails(tmp_path):
    cases = logic.parse_junit(junit(tmp_path, "cases", [("lock_tt", True), ("registers", True),
                                                        ("reset_outputs", True)]))
    checks = logic.parse_checks(checks_file(tmp_path, [check("lock_tt", True), reset(0)]))
    summary = logic.summarise(cases, checks)
    assert summary["empty"] == ["registers"]
    assert summary["failures"] == 1


def test_missing_files_fail(tmp_path):
    with pytest.raises(logic.ResultError):
        logic.parse_junit(tmp_path / "absent.xml")
    with pytest.raises(logic.ResultError):
        logic.parse_checks(tmp_path / "absent.jsonl")


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites><testsuite /></testsuites>",
                                  "<testsuites><testcase /></testsuites>"])
def test_garbled_junit_fails(tmp_path, text):
    path = tmp_path / "cases.xml"
    path.write_text(text)
    with pytest.raises(logic.ResultError):
        logic.parse_junit(path)


@pytest.mark.parametrize("text", ["", "not json\n", '{"case": "lock_tt", "check": "x"}\n',
                                  '{"case": "lock_tt", "check": "x", "passed": "yes"}\n', "[1, 2]\n"])
def test_garbled_checks_fail(tmp_path, text):
    path = tmp_path / "checks.jsonl"
    path.write_text(text)
    with pytest.raises(logic.ResultError):
        logic.parse_checks(path)


@pytest.mark.parametrize("resets", [[], [reset(0), reset(0)], [check("reset_outputs", True, unknown_outputs="0")],
                                    [check("reset_outputs", True, unknown_outputs=-1)]])
def test_reset_count_must_be_single_and_whole(tmp_path, resets):
    cases = logic.parse_junit(junit(tmp_path, "cases", [("lock_tt", True), ("reset_outputs", True)]))
    checks = logic.parse_checks(checks_file(tmp_path, [check("lock_tt", True)] + resets))
    with pytest.raises(logic.ResultError):
        logic.summarise(cases, checks)


def test_simulator_failure_exits_non_zero(monkeypatch, tmp_path, capsys):
    def stopped(*arguments):
        raise SystemExit(2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", stopped)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--blocks", "synthetic"])
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_crashed_case_exits_non_zero(monkeypatch, tmp_path, capsys):
    def crashed(folder, blocks, chosen):
        checks_file(folder, [check("lock_tt", True), reset(0)])
        return [junit(folder, "cases", [("lock_tt", False), ("reset_outputs", True)])]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", crashed)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--blocks", "synthetic"])
    assert logic.main() == 1
    assert "failures = 1" in capsys.readouterr().out


ENUM = """package lacus_pkg;
  typedef enum logic [3:0] {
    TRACK = 4'd2,
    START = 4'd0,
    FAIL  = 4'd1
  } ctrl_state_t;
endpackage
"""


def test_state_names_follow_codes(tmp_path):
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import logic_bench
    path = tmp_path / "pkg.sv"
    path.write_text(ENUM)
    assert logic_bench.state_names(path) == ("START", "FAIL", "TRACK")
    assert logic_bench.state_names()[6] == "TRACK"


@pytest.mark.parametrize("text", ["", ENUM.replace("ctrl_state_t", "other_t"), ENUM.replace("4'd2", "4'd3"),
                                  ENUM.replace("4'd1", "4'd0")])
def test_state_names_garbled_fail(tmp_path, text):
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import logic_bench
    path = tmp_path / "pkg.sv"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.state_names(path)

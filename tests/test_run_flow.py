"""Quiet flow runner tests."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

LINE = "Elapsed time: {}[h:]min:sec. CPU time: user 0.11 sys 0.02 (68%). Peak memory: 32900KB."


def fake_flow(tmp_path: Path, steps: dict[str, str | None], code: int, chatter: int = 50) -> list[str]:
    """A flow command that prints CHATTER numbered lines, writes one log a step and exits with CODE."""
    script = tmp_path / "fake_flow.py"
    script.write_text(
        "import sys\nfrom pathlib import Path\n"
        f"for i in range({chatter}):\n    print(f'chatter {{i}}')\n"
        f"logs = Path(sys.argv[1]) / 'logs'\nlogs.mkdir()\n"
        f"for name, elapsed in {steps!r}.items():\n"
        f"    text = 'step output\\n' + ({LINE!r}.format(elapsed) + '\\n' if elapsed else '')\n"
        "    (logs / (name + '.log')).write_text(text)\n"
        f"sys.exit({code})\n")
    return [sys.executable, str(script), str(tmp_path / "block")]


@pytest.mark.parametrize("elapsed, seconds", [("0:00.19", 0.19), ("2:05.50", 125.5), ("1:02:03.25", 3723.25)])
def test_step_time_is_read(elapsed, seconds):
    print(f"run_flow: elapsed {elapsed}")
    assert run_flow.step_seconds("x\n" + LINE.format(elapsed) + "\n", "s.log") == pytest.approx(seconds)


def test_step_without_its_time_did_not_finish():
    assert run_flow.step_seconds("the step stopped\n", "s.log") is None


@pytest.mark.parametrize("text", [LINE.format("0:00.19") + "\n" + LINE.format("0:00.20"),
                                  "Elapsed time: soon[h:]min:sec."])
def test_garbled_step_log_fails(text):
    print(f"run_flow: garbled log {text[:30]!r}")
    with pytest.raises(run_flow.FlowLogError):
        run_flow.step_seconds(text, "s.log")


def test_passing_flow_prints_a_line_a_step_and_no_output(tmp_path, capsys):
    command = fake_flow(tmp_path, {"1_synth": "0:01.50", "2_1_floorplan": "0:00.25"}, 0)
    assert run_flow.main(["--dir", str(tmp_path / "block"), "--", *command]) == 0
    out = capsys.readouterr()
    print(out.out)
    assert "chatter" not in out.out + out.err
    assert [line.split()[1] for line in out.out.splitlines()[1:3]] == ["1_synth", "2_1_floorplan"]
    assert "2 steps, 1.8 s in the steps" in out.out
    assert (tmp_path / "block" / "flow.log").read_text().count("chatter") == 50


def test_failing_flow_prints_the_last_40_lines(tmp_path, capsys):
    command = fake_flow(tmp_path, {"1_synth": "0:01.50", "2_1_floorplan": None}, 3)
    assert run_flow.main(["--dir", str(tmp_path / "block"), "--", *command]) == 3
    out = capsys.readouterr()
    print(out.err)
    assert "2_1_floorplan" in out.out and "did not finish" in out.out
    assert "chatter 10\n" in out.err and "chatter 49\n" in out.err and "chatter 9\n" not in out.err


def test_flow_that_exits_0_with_an_unfinished_step_fails(tmp_path, capsys):
    command = fake_flow(tmp_path, {"1_synth": None}, 0)
    assert run_flow.main(["--dir", str(tmp_path / "block"), "--", *command]) == 1
    assert "did not finish" in capsys.readouterr().out


def test_flow_that_writes_no_step_log_fails(tmp_path, capsys):
    command = fake_flow(tmp_path, {}, 0)
    assert run_flow.main(["--dir", str(tmp_path / "block"), "--", *command]) == 1
    assert "no step log" in capsys.readouterr().err


def test_missing_flow_command_fails(tmp_path, capsys):
    assert run_flow.main(["--dir", str(tmp_path / "block"), "--", str(tmp_path / "nokit-flow")]) == 2
    assert "cannot run" in capsys.readouterr().err

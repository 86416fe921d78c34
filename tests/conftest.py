import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from quadmix import cli  # noqa: E402
from synthetic import mixer_tone, time_grid, write_raw  # noqa: E402,F401


def run_cli(argv, capsys):
    """Run the command in-process, return its exit code, figures and stderr."""
    code = cli.main([str(item) for item in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        figures[name] = float(value)
    return code, figures, err


def run_module(argv):
    return subprocess.run([sys.executable, "-m", "quadmix", *map(str, argv)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def raw_writer():
    return write_raw


@pytest.fixture
def grid():
    return time_grid


@pytest.fixture
def tone_signals():
    return mixer_tone


@pytest.fixture
def figures(capsys):
    def run(*argv):
        code, result, err = run_cli(argv, capsys)
        assert code == 0, err
        return result
    return run


@pytest.fixture
def failure(capsys):
    def run(*argv):
        code, result, err = run_cli(argv, capsys)
        return code, result, err
    return run


@pytest.fixture
def module():
    return run_module

import subprocess
import sys

import pytest

from lode_sizer import __version__
from lode_sizer.cli import main


def run_module(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "lode_sizer", *arguments],
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_version(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--version"])
    assert stop.value.code == 0
    assert capsys.readouterr().out.strip() == f"lode-sizer {__version__}"


def test_version_from_module():
    result = run_module("--version")
    assert result.returncode == 0
    assert __version__ in result.stdout


def test_no_arguments_prints_usage():
    result = run_module()
    assert result.returncode == 2
    assert result.stderr.startswith("usage: lode-sizer")
    assert result.stdout == ""


def test_unknown_command_fails():
    result = run_module("no-such-command")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr

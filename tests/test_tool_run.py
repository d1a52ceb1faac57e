import sys

import pytest

from midstep.tool_run import run_logged


class ToolError(Exception):
    pass


def test_output_logged_and_returned(tmp_path):
    output = run_logged([sys.executable, "-c", "import os; print(os.environ['PART'])"], tmp_path,
                        "tool.log", {"PART": "sequencer"}, error=ToolError)
    assert output == "sequencer\n"
    assert (tmp_path / "tool.log").read_text() == "sequencer\n"


def test_failure_raises_given_error_naming_log(tmp_path):
    with pytest.raises(ToolError, match=r"exit 3\), see .*tool\.log"):
        run_logged([sys.executable, "-c", "import sys; print('half'); sys.exit(3)"], tmp_path,
                   "tool.log", error=ToolError)
    assert (tmp_path / "tool.log").read_text() == "half\n"


def test_missing_tool_fails(tmp_path):
    with pytest.raises(OSError):
        run_logged([tmp_path / "nokit-tool"], tmp_path, "tool.log", error=ToolError)

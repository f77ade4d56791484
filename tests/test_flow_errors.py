# =============================================================================================
# test_flow_errors.py: the decoder flow's own message where the stock flow is missing
# =============================================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("flow_home", [None, "", "/nonexistent/flow"])
def test_flow_without_the_stock_flow_fails_with_its_own_message(tmp_path, flow_home):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home is not None:
        environment["FLOW_HOME"] = flow_home
    environment["BUILD"] = str(tmp_path / "flow")
    done = subprocess.run(["bash", str(ROOT / "flow" / "decoder_flow.sh")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "the stock OpenROAD flow is missing" in done.stderr
    assert "unbound variable" not in done.stderr
    assert not (tmp_path / "flow").exists()

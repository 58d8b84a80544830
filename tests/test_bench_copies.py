import os
import subprocess

import pytest

from swelna_rf import networks
from swelna_rf.networks import NetworkError

# each test runs signoff and ngspice on a copy of the project, so it needs the tools of CI
TOOLS_TIMEOUT_S = 900


def run(command, folder, timeout=TOOLS_TIMEOUT_S):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ))


def test_search_needs_a_round(tmp_path):
    with pytest.raises(NetworkError):
        networks.search(tmp_path, ["typ"], rounds=0)


def test_headroom_reading_past_the_run_fails_the_bench(project_copy, cases):
    built = run(["make", "netlists"], project_copy)
    assert built.returncode == 0, built.stdout + built.stderr
    patched = run(["patch", "-p1", "-i", str(cases / "headroom_window_past_end.patch")], project_copy)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    simulated = run(["signoff", "sim", "signoff/swelna.toml", "headroom", "--corner", "typ", "--schematic",
                     "--samples", "0", "-j", "1", "--at", "temp=85", "--out", "build/window"], project_copy)
    assert simulated.returncode != 0
    logs = list((project_copy / "build" / "window" / "spec" / "headroom").glob("*/run.log"))
    assert len(logs) == 1
    assert "error: vq1 not measured at" in logs[0].read_text()


def test_make_networks_runs_a_short_retune(project_copy):
    retuned = run(["make", "networks", "CORNERS=typ", "CONFIRM_CORNERS=typ", "ROUNDS=1", "NETWORKS_JOBS=1"],
                  project_copy)
    assert retuned.returncode == 0, retuned.stdout[-3000:] + retuned.stderr[-3000:]
    work = project_copy / "build" / "networks"
    assert "every locked rf row holds" in (work / "confirm.txt").read_text()
    assert (work / "search.txt").read_text().startswith("25 candidates")
    assert networks.read_parameters(project_copy / "spice" / "networks.spice")

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def generated():
    folder = CASES / "generated"
    folder.mkdir(exist_ok=True)
    return folder


@pytest.fixture
def write_touchstone(generated):
    """Write S matrices (points x 2 x 2) as a Touchstone v1 file in real/imaginary form."""

    def write(name, frequencies_ghz, s):
        s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequencies_ghz), 2, 2))
        lines = ["# GHz S RI R 50"]
        for frequency, matrix in zip(frequencies_ghz, s):
            # touchstone v1 orders a two-port row as S11 S21 S12 S22
            values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            lines.append(f"{frequency:.6f} " + " ".join(f"{v.real:.12g} {v.imag:.12g}" for v in values))
        path = generated / name
        path.write_text("\n".join(lines) + "\n")
        return path

    return write


@pytest.fixture
def project_copy(tmp_path):
    """The committed and changed files of the project, copied to a folder of their own."""
    root = Path(__file__).parents[1]
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=root, capture_output=True, check=True).stdout
    copy = tmp_path / "project"
    for name in filter(None, listing.decode().split("\0")):
        source = root / name
        if source.is_file():
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return copy

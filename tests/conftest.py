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

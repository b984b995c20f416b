# ==============================================================================
# conftest.py - shared wrdata writer for the measurement tests
# ==============================================================================

import numpy as np
import pytest


@pytest.fixture
def write_wrdata():
    """Writes a file as ngspice wrdata does, a time column before every value column."""

    def write(path, time, values, header=None):
        columns = []
        for value in values:
            columns += [np.asarray(time, dtype=float), np.asarray(value, dtype=float)]
        lines = [header] if header else []
        for row in np.column_stack(columns):
            lines.append("".join(f"{item: .8e} " for item in row))
        path.write_text("\n".join(lines) + "\n")
        return path

    return write

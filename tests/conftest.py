import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import pytest


@pytest.fixture
def each_fails(tmp_path):
    """Write each case as a file and hold the reader to raising on it and on a missing file."""
    def check(cases, read, error, label):
        for name, content in cases.items():
            print(f"{label}: {name}")
            path = tmp_path / f"{name}.txt"
            path.write_text("\n".join(content) + "\n")
            with pytest.raises(error):
                read(path)
        with pytest.raises(error):
            read(tmp_path / "none.txt")
    return check

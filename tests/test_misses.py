# Listed misses

import pytest

from conftest import LISTED, listed_misses


def test_every_listed_miss_has_a_reason(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# header\ntests/test_a.py::test_b  it fails because\n")
    assert listed_misses(listed) == {"tests/test_a.py::test_b": "it fails because"}
    listed.write_text("tests/test_a.py::test_b\n")
    with pytest.raises(ValueError, match="has no reason"):
        listed_misses(listed)


def test_the_project_list_reads():
    print(f"  {len(LISTED)} listed misses")
    assert all(name.startswith("tests/") and "::" in name for name in LISTED)

import pytest

from dipsha import ctl


def test_count_is_read_from_its_own_line():
    assert ctl.count_failures("ctl_tb: FAIL at 1 ns: x\nfailures = 3\n$finish called\n", "tb") == 3
    assert ctl.count_failures("failures = 0\n", "tb") == 0
    assert ctl.count_failures("reset: 12 failures so far\nfailures = 12\n", "tb") == 12


@pytest.mark.parametrize("text", [
    "",
    "ctl_tb: release checked, 0 failures so far\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 2x\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(ctl.BenchError):
        ctl.count_failures(text, "tb")

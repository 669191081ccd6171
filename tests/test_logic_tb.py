import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_tb", ROOT / "benches" / "logic_tb.py")
logic_tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_tb)

GOOD_LOG = """FAIL code: vin=1000000 uV flash_off=-50000 uV (k=2) th=ffffffffffffffff kreg=11: code 126, expected 127
checks = 7743
failures = 3
tb/tidora_backend_tb.sv:202: $finish called at 242375000 (1ps)
"""


def test_good_log_gives_the_numbers():
    assert logic_tb.parse_count(GOOD_LOG, "failures") == 3
    assert logic_tb.parse_count(GOOD_LOG, "checks") == 7743
    assert logic_tb.parse_count("samples = 297\nunknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("log", [
    "checks = 7743\n",                                   # line missing
    "failures = 0\nfailures = 0\n",                      # line repeated
    "failures = x\n",                                    # X from a broken count
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 3 of 7743\n",
    "failures =\n",
    "  failures = 0\n",                                  # not at the start of a line
])
def test_missing_or_garbled_line_raises(log):
    with pytest.raises(ValueError):
        logic_tb.parse_count(log, "failures")


def test_a_longer_name_is_not_taken_for_the_figure():
    with pytest.raises(ValueError):
        logic_tb.parse_count("failures_total = 0\n", "failures")

import os
import re
import subprocess

import pytest

from trim.search import search_bias

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = os.path.join(ROOT, "benches", "include", "bias.spice")

# a monitor current that rises by step uA a code from base uA, read through vmon as in the channel
DECK = """bias search on a synthetic monitor
.param vdd=1.71 bias_code=7
vbt0 b0 0 0
vbt1 b1 0 0
vbt2 b2 0 0
vbt3 b3 0 0
vmon mon 0 0
bmon mon 0 i = 1e-6 * ({base} + {step} * (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3)) / 1.8)
{include}
.end
"""


def deck_code(tmp_path, base, step=0.4, include=INCLUDE):
    path = tmp_path / "search.sp"
    path.write_text(DECK.format(base=base, step=step, include=f".include {include}"))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^bias_code = (\S+)\s*$", result.stdout, re.MULTILINE)
    return result, found


def production_code(base, step=0.4):
    code, _, _ = search_bias(lambda c: (base + step * c) * 1e-6)
    return code


# a crossing inside the range from either side, code 0 as the answer with and without a
# crossing, and the top code with no crossing
@pytest.mark.parametrize("base", [6.0, 6.15, 6.3, 9.5, 9.9, 12.0, 3.0])
def test_deck_search_picks_the_production_code(tmp_path, base):
    result, found = deck_code(tmp_path, base)
    assert found == [str(production_code(base))], result.stdout + result.stderr


def test_known_codes(tmp_path):
    # 6 uA + 0.4 uA a code: code 10 is 10.0 uA exactly, the nearer of 9 and 10
    assert deck_code(tmp_path, 6.0)[1] == ["10"]
    # code 0 at 9.9 uA is nearer than code 1 at 10.3 uA
    assert deck_code(tmp_path, 9.9)[1] == ["0"]
    # every code above 10 uA ends at code 0, every code below at code 15
    assert deck_code(tmp_path, 12.0)[1] == ["0"]
    assert deck_code(tmp_path, 3.0)[1] == ["15"]


def test_nearer_neighbour_in_both_orders(tmp_path):
    # codes 9 and 10 at 9.75 and 10.15 uA keep the upper, at 9.9 and 10.3 uA the lower
    assert deck_code(tmp_path, 6.15)[1] == ["10"]
    assert deck_code(tmp_path, 6.3)[1] == ["9"]


def test_missing_monitor_fails(tmp_path):
    path = tmp_path / "search.sp"
    path.write_text(DECK.format(base=9.5, step=0.4, include=f".include {INCLUDE}").replace("vmon mon 0 0\n", ""))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert not re.search(r"^bias_code = ", result.stdout, re.MULTILINE)

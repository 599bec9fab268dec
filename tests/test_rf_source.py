import re
import subprocess

import pytest

from harvest import rf

DECK = """rf source into a matched load
.param l_match=1f
.include {root}/benches/rf_source.inc
xsource rfin 0 rf_source p_dbm={p_dbm}
rload rfin 0 50
.control
set num_threads=1
tran 14.4p 230.4n 115.2n 14.4p
let power = v(rfin)*v(rfin)/50
meas tran p_mean avg power from=115.2n to=230.4n
print p_mean
.endc
.end
"""


@pytest.mark.parametrize("p_dbm", [-14.0, -5.0])
def test_available_power_reaches_a_matched_load(tmp_path, p_dbm):
    deck = tmp_path / "source.sp"
    deck.write_text(DECK.format(root=".", p_dbm=p_dbm).replace("{root}", "."))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    found = re.search(r"^p_mean\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout
    assert float(found.group(1)) == pytest.approx(rf.dbm_to_watts(p_dbm), rel=0.01)


def test_dbm_round_trip():
    assert rf.dbm_to_watts(-10.0) == pytest.approx(100e-6)
    assert rf.watts_to_dbm(40e-6) == pytest.approx(-13.979, abs=1e-3)
    with pytest.raises(ValueError):
        rf.watts_to_dbm(0.0)

import re
from pathlib import Path

import pytest

from sahclk import spice

ROOT = Path(__file__).resolve().parent.parent


def run_planted(tmp_path, old, new):
    deck = (ROOT / "benches" / "vco.sp").read_text()
    assert deck.count(old) == 1
    corner = spice.Corner("tt", "vco-planted")
    corner.folder = tmp_path
    body = deck.replace(old, new).split("\n", 1)[1].replace("\n.end\n", "\n")
    with pytest.raises(spice.SimulationError, match="Error"):
        spice.run(corner, "vco", corner.deck("sahclk oscillator, planted failure", body))
    return (tmp_path / "vco.log").read_text()


def test_failed_frequency_measure_stops_the_deck(tmp_path):
    # Deliberate test bug: the frequency window asks for more crossings than a run holds
    log = run_planted(tmp_path, "targ vdiff val=0 rise=11 td=5n", "targ vdiff val=0 rise=5000 td=5n")
    assert re.search(r"(?m)^Error: no frequency in band 0 at 0.4 V", log)
    assert "f_low_ghz" not in log
    assert "run 0 0.4" not in log

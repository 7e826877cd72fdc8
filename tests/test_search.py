import pytest

from sahclk.search import counts, lowest_code, reachable_codes


def ratios(centre_code, step=0.01):
    """A divider whose count ratio is 1 at centre_code and rises by step a code."""
    return lambda code: 1 + step * (code - centre_code)


def test_counts_both_phases():
    assert counts(1.0, 64) == (64,)
    assert counts(0.99, 64) == (63, 64)
    assert counts(1.011, 64) == (64, 65)
    with pytest.raises(ValueError):
        counts(0, 64)
    with pytest.raises(ValueError):
        counts(float("nan"), 64)


def test_search_ends_on_lowest_code_reaching_target():
    # Code 40 sits 0.3 % above target and code 39 0.7 % below: 39 can count 63 or 64
    ratio = lambda code: 1.003 + 0.01 * (code - 40)
    assert lowest_code(ratio) == 40
    codes, visited = reachable_codes(ratio)
    assert codes == [39, 40]
    assert len(visited) <= 12


def test_search_direction():
    # A faster divider at every code moves the result down, a slower one up
    assert lowest_code(ratios(20)) < lowest_code(ratios(45))
    assert lowest_code(ratios(45)) == pytest.approx(45, abs=1)


def test_search_at_the_ends():
    assert reachable_codes(lambda code: 0.5)[0] == [63]
    assert reachable_codes(lambda code: 2.0)[0] == [0]


def test_a_garbled_frequency_fails():
    with pytest.raises(ValueError):
        lowest_code(lambda code: float("nan"))


def test_band_search_of_three_bits():
    # Bands 2.5 % apart: band 5 counts 127.4 and band 6 counts 130.6
    ratio = lambda band: 0.88 * 1.025 ** band
    assert lowest_code(ratio, window=128, target=128, bits=3) == 6
    assert reachable_codes(ratio, window=128, target=128, bits=3)[0] == [5, 6]

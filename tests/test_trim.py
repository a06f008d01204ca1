# Production trim search
import pytest

from auris import trim


def linear(zero):
    calls = []

    def gain_error(code):
        calls.append(code)
        return 0.1 * (code - zero)

    return gain_error, calls


@pytest.mark.parametrize("zero, expected", [(20.3, 20), (20.7, 21), (15.5001, 16), (3.2, 3)])
def test_search_finds_the_nearest_code(zero, expected):
    gain_error, calls = linear(zero)
    code, trace = trim.search(gain_error)
    assert code == expected
    assert len(calls) == len(set(calls)) <= 7


def test_search_stops_at_the_ends():
    assert trim.search(lambda code: 1.0 + code)[0] == 0
    assert trim.search(lambda code: -1.0 - code)[0] == 31


def test_known_codes_are_not_measured_again():
    gain_error, calls = linear(10.2)
    trim.search(gain_error, {16: 0.58})
    assert 16 not in calls


def test_trim_needs_its_inputs(tmp_path, capsys):
    assert trim.main(["--folder", str(tmp_path), "--header", "", "--netlist", ""]) == 1

# Production trim search
import re
import shutil

import numpy as np
import pytest

from auris import measure, trim

PERIOD = 200e-9
SUPPLY = 1.2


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


def test_code_levels_put_the_top_bit_first():
    assert trim.code_levels(17, 1.2) == [1.2, 0, 0, 0, 1.2]
    assert trim.code_levels(6, 1.0) == [0, 0, 1.0, 1.0, 0]
    with pytest.raises(measure.MeasureError):
        trim.code_levels(32, 1.2)


class FakeNgspice:
    """Stands in for the pipe to ngspice with a stage whose residue is gain(code) * vin.

    It keeps the trim code that each alter sets, runs to each stop, and writes the waveform
    of the cycles so far on wrdata. short cuts every run that many seconds before its stop,
    and fail_after makes the run after that many runs fail.
    """

    def __init__(self, folder, gain, code=16, short=0.0, fail_after=None):
        self.folder, self.gain, self.short, self.fail_after = folder, gain, short, fail_after
        self.levels = trim.code_levels(code, SUPPLY)
        self.codes = []
        self.runs = 0
        self.stop = None
        self.reached = 0.0
        self.closed = False

    def value(self, name):
        return {"tsample": PERIOD, "supply": SUPPLY}[name]

    def code(self):
        return sum(1 << (4 - index) for index, level in enumerate(self.levels) if level > 0)

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            self.levels[trim.TRIM_SOURCES.index(words[1])] = float(words[-1])
        elif text.startswith("stop when time >"):
            self.stop = float(words[-1])
        elif words[0] in ("tran", "resume"):
            self.runs += 1
            if self.fail_after is not None and self.runs > self.fail_after:
                raise measure.MeasureError("ngspice failed at 'resume': timestep too small")
            first = int(np.ceil(self.reached / PERIOD - 1e-9))
            self.codes += [self.code()] * (int(self.stop // PERIOD) + 1 - first)
            self.reached = self.stop - self.short
            return [f"{self.runs} : condition met: stop when time > {self.stop}\n"]
        elif words[0] == "wrdata":
            self.write(self.folder / words[1])
        return []

    def write(self, path):
        time = np.append(np.arange(0, self.reached, 0.5e-9), self.reached)
        cycle = (time // PERIOD).astype(int)
        within = time - cycle * PERIOD
        sign = np.where(cycle % 2 == 0, 1.0, -1.0)
        gain = np.array([self.gain(code) for code in self.codes])[cycle]
        vin = np.where(within < PERIOD / 2, sign, -sign) * 0.0625
        vout = np.where(within >= PERIOD / 2, gain * sign * 0.0625 + 3e-3, 0.0)
        low = np.zeros_like(time)
        columns = [time, vin, vout, np.full_like(time, 0.5), low, low,
                   np.where(within < 94.5e-9, SUPPLY, 0.0),
                   np.where((within >= 100e-9) & (within < 194.5e-9), SUPPLY, 0.0),
                   np.full_like(time, SUPPLY)]
        header = "time vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)"
        np.savetxt(path, np.column_stack(columns), header=header, comments="")

    def close(self):
        self.closed = True
        return 0


def ideal_at(zero):
    # gain error of 0.1 % per code, zero between codes
    return lambda code: 2 * (1 + 1e-3 * (code - zero))


def test_transient_measures_each_code_on_its_own_pair(tmp_path):
    fake = FakeNgspice(tmp_path, ideal_at(15.3))
    transient = trim.TrimTransient(fake, tmp_path, 16)
    assert transient.gain_error(16) == pytest.approx(0.07, abs=1e-9)
    assert transient.gain_error(20) == pytest.approx(0.47, abs=1e-9)
    assert transient.gain_error(3) == pytest.approx(-1.23, abs=1e-9)
    assert fake.codes[trim.WARM_UP:] == [16, 16, 20, 20, 3, 3]


def fake_run(monkeypatch, tmp_path, fake, arguments=()):
    monkeypatch.setattr(trim, "start", lambda *args: fake)
    return trim.main(["--folder", str(tmp_path), "--header", "h.spice", "--netlist", "c.spice",
                      *arguments])


def test_search_prints_the_codes_and_both_figures(monkeypatch, tmp_path, capsys):
    fake = FakeNgspice(tmp_path, ideal_at(18.6))
    assert fake_run(monkeypatch, tmp_path, fake) == 0
    out = capsys.readouterr().out
    assert re.search(r"^gain_error_untrimmed_pct = -0\.26$", out, re.MULTILINE)
    assert re.search(r"^gain_error_trimmed_pct = 0\.04$", out, re.MULTILINE)
    assert re.search(r"^trim_code = 19$", out, re.MULTILINE)
    assert fake.closed


def test_a_truncated_waveform_fails(monkeypatch, tmp_path, capsys):
    fake = FakeNgspice(tmp_path, ideal_at(15.3), short=20e-9)
    assert fake_run(monkeypatch, tmp_path, fake) == 1
    assert "truncated" in capsys.readouterr().err


def test_a_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    fake = FakeNgspice(tmp_path, ideal_at(15.3), fail_after=2)
    assert fake_run(monkeypatch, tmp_path, fake) == 1
    assert "timestep too small" in capsys.readouterr().err
    assert fake.closed


def test_a_decision_other_than_zero_fails(monkeypatch, tmp_path, capsys):
    fake = FakeNgspice(tmp_path, ideal_at(15.3))
    original = fake.write

    def with_decision(path):
        original(path)
        lines = path.read_text().splitlines()
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[4] = str(SUPPLY)
        path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")

    fake.write = with_decision
    assert fake_run(monkeypatch, tmp_path, fake) == 1
    assert "D was not held at 0" in capsys.readouterr().err


RC_DECK = """* RC for the pipe
vin in 0 dc 0
r1 in out 1k
c1 out 0 1p
.end
"""


@pytest.fixture
def rc_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    return deck


def test_pipe_stops_alters_and_resumes(rc_deck):
    with open(rc_deck.parent / "rc.log", "w") as log:
        simulator = trim.Ngspice(rc_deck, log)
        simulator.command("stop when time > 10n")
        simulator.command("tran 0.1n 1u 0 1n")
        assert simulator.value("v(out)[length(v(out))-1]") == pytest.approx(0.0, abs=1e-9)
        simulator.command("alter vin dc = 1")
        simulator.command("delete all")
        simulator.command("stop when time > 30n")
        simulator.command("resume")
        assert simulator.value("v(out)[length(v(out))-1]") == pytest.approx(1.0, abs=1e-3)
        assert simulator.close() == 0


def test_pipe_reports_an_error(rc_deck):
    with open(rc_deck.parent / "rc.log", "w") as log:
        simulator = trim.Ngspice(rc_deck, log)
        with pytest.raises(measure.MeasureError, match="failed"):
            simulator.command("alter nothere dc = 1")
        simulator.close()


def test_pipe_reports_a_deck_that_does_not_load(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.include absent.spice\n.end\n")
    with open(tmp_path / "broken.log", "w") as log:
        with pytest.raises(measure.MeasureError):
            trim.Ngspice(deck, log)

# Converter figures
import numpy as np
import pytest

from auris import converter, measure


def ideal_codes(inputs, bits=9):
    return np.clip(np.floor((inputs + 1) * 2 ** (bits - 1)), 0, 2 ** bits - 1).astype(int)


def test_ideal_ramp_has_no_dnl_or_inl():
    codes = ideal_codes(np.linspace(-1.01, 1.01, 64 * 512, endpoint=False))
    result = converter.code_density(codes, 9)
    print("ideal ramp: largest |DNL|", np.abs(result["dnl"]).max())
    assert np.abs(result["dnl"]).max() < 0.05
    assert np.abs(result["inl"]).max() < 0.05
    assert result["missing_codes"] == 0


def test_wide_and_missing_codes_are_found():
    codes = ideal_codes(np.linspace(-1.01, 1.01, 64 * 512, endpoint=False))

    # code 100 takes the samples of code 101, so 100 is twice as wide and 101 is missing
    codes[codes == 101] = 100
    result = converter.code_density(codes, 9)
    assert result["dnl"][100 - 1] == pytest.approx(1.0, abs=0.1)
    assert result["dnl"][101 - 1] == pytest.approx(-1.0, abs=1e-9)
    assert result["missing_codes"] == 1
    assert result["inl"][100 - 1] == pytest.approx(1.0, abs=0.1)


def test_garbled_codes_fail():
    with pytest.raises(measure.MeasureError):
        converter.code_density(np.full(8 * 512, 512), 9)
    with pytest.raises(measure.MeasureError):
        converter.code_density(np.arange(100) % 512, 9)
    with pytest.raises(measure.MeasureError):
        converter.code_density(np.linspace(0, 511, 8 * 512), 9)


def test_quantised_sine_gives_the_ideal_sndr():
    samples, cycles = 4096, 819
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.1
    result = converter.spectrum(ideal_codes(0.99 * np.sin(phase)), cycles)
    print("9-bit sine: SNDR", result["sndr_db"], "SFDR", result["sfdr_db"])
    assert result["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 0.09, abs=0.5)


def test_harmonic_sets_the_sfdr():
    samples, cycles = 4096, 101
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = np.sin(phase) + 1e-3 * np.sin(3 * phase)
    result = converter.spectrum(record, cycles)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(60.0, abs=0.01)

    # the larger spur sets the SFDR, whichever comes first
    for first, second in ((3e-3, 1e-3), (1e-3, 3e-3)):
        record = np.sin(phase) + first * np.sin(2 * phase) + second * np.sin(3 * phase)
        assert converter.spectrum(record, cycles)["sfdr_db"] == pytest.approx(-20 * np.log10(3e-3), abs=0.01)


def test_coherent_cycles_are_odd_and_near():
    assert converter.coherent_cycles(1e6, 5e6, 4096) == 819
    assert converter.coherent_cycles(2.4e6, 5e6, 4096) == 1967
    with pytest.raises(measure.MeasureError):
        converter.coherent_cycles(3e6, 5e6, 4096)


def test_record_without_tone_fails():
    with pytest.raises(measure.MeasureError):
        converter.spectrum(np.zeros(4096), 819)
    with pytest.raises(measure.MeasureError):
        converter.spectrum(np.ones(4096), 3000)

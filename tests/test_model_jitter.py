import numpy as np
import pytest

from test_model import TARGET, loop
from txpll.measure import MeasurementError
from txpll import plots
from txpll.model import figures, spectra
from txpll.model.loop import DIVISION, RandomSources, measured_sources, simulate
from txpll.noise import NoiseSources

RATE = 3.2e9
BAND = (100e3, 50e6)
CYCLES = 8192


def budget(sources):
    return figures.jitter_budget(loop(), sources, seeds=(1,), cycles=CYCLES, band=BAND)


@pytest.fixture(scope="module")
def noiseless():
    return budget(RandomSources())


def level_dbc(density, carrier=TARGET):
    return 10 * np.log10(density * (2 * np.pi * carrier) ** 2 / 2)


# Groups of bins

def test_groups_cover_the_band_once():
    frequency = np.arange(100001) * 1e3
    groups = spectra.band_groups(frequency, 10e3, 50e6, least=16, per_decade=20)
    covered = np.concatenate([np.arange(start, stop) for start, stop in groups])
    assert np.array_equal(covered, np.arange(10, 50001))
    assert min(stop - start for start, stop in groups) >= 16

    # Equal width at the bottom, about 12 % of the frequency at the top
    assert groups[0] == (10, 26)
    start, stop = groups[-2]
    assert (stop - start) / start == pytest.approx(10 ** (1 / 20) - 1, rel=0.02)


def test_groups_refuse_a_band_without_bins():
    with pytest.raises(MeasurementError):
        spectra.band_groups(np.arange(100) * 1e3, 10e3, 20e3)


def test_grouped_density_of_white_jitter():
    white = 1e-12 * np.random.default_rng(2).standard_normal(1 << 21)
    frequency, width, density = spectra.grouped_psd(white, RATE)
    assert np.all(np.diff(frequency) > 0)
    assert np.median(density) == pytest.approx(2 * 1e-24 / RATE, rel=0.05, abs=0)

    # Summed over the groups it is integrated_jitter squared, bin for bin
    assert np.sqrt(np.sum(density * width)) == pytest.approx(spectra.integrated_jitter(white, RATE), rel=1e-12, abs=0)


def test_grouped_density_puts_a_tone_in_its_group():
    tone = 2e-12 * np.sin(2 * np.pi * 3.1e6 * np.arange(1 << 21) / RATE)
    frequency, width, density = spectra.grouped_psd(tone, RATE)
    power = density * width
    where = np.argmax(power)
    assert frequency[where] == pytest.approx(3.1e6, rel=0.13)
    assert power[where] == pytest.approx(2e-24, rel=0.01, abs=0)


def test_grouped_density_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        spectra.grouped_psd(np.full(1 << 21, np.nan), RATE)
    with pytest.raises(MeasurementError):
        spectra.grouped_psd(np.zeros(1 << 16), RATE)
    with pytest.raises(MeasurementError):
        spectra.grouped_psd(np.zeros(1 << 21), RATE, 60e6, 50e6)


def test_signed_root_keeps_the_sign():
    assert spectra.signed_root(4e-24) == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert spectra.signed_root(-4e-24) == pytest.approx(-2e-12, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        spectra.signed_root(float("nan"))


# Sources

def test_measured_sources_map_each_figure():
    measured = NoiseSources(dco_dbc_at_1mhz=-118.1, dco_flicker_corner_hz=3.1e6, reference_jitter_s=504e-15,
                            divider_jitter_s=115e-15, pd_jitter_s=71e-15, buffer_jitter_s=84e-15)
    assert measured_sources(measured) == RandomSources(dco_dbc=-118.1, flicker_corner=3.1e6, reference=504e-15,
                                                       divider=115e-15, detector=71e-15, buffer=84e-15)


def test_one_source_alone():
    sources = RandomSources(dco_dbc=-110, flicker_corner=1e6, reference=1e-13, divider=2e-13, detector=3e-13,
                            buffer=4e-13)
    assert figures.alone(sources, "dco") == RandomSources(dco_dbc=-110, flicker_corner=1e6)
    assert figures.alone(sources, "divider") == RandomSources(divider=2e-13)
    assert figures.alone(sources, "buffer") == RandomSources(buffer=4e-13)
    with pytest.raises(ValueError):
        figures.alone(sources, "pd")


# Budget

def test_noiseless_budget(noiseless):
    found = noiseless
    assert all(found.parts[part] == 0.0 for part in figures.RANDOM_PARTS)
    # The fine gear's proportional step moves the phase 0.13 ps a cycle, and the
    # limit cycle spans a few such steps
    assert 0.02e-12 < found.parts["limit_cycle"] < 0.2e-12
    assert 0.2e-12 < found.parts["modulator"] < 1e-12
    assert found.total == pytest.approx(np.sqrt(np.sum(found.spectra["total"] * found.width)), rel=1e-12, abs=0)


def test_buffer_jitter_counts_its_share_of_the_band(noiseless):
    # White jitter on every edge, outside the loop: 1 ps over 100 kHz to 50 MHz of 1.6 GHz
    found = budget(RandomSources(buffer=1e-12))
    share = 1e-12 * np.sqrt(2 * (BAND[1] - BAND[0]) / RATE)
    assert found.parts["buffer"] == pytest.approx(share, rel=0.1, abs=0)
    assert found.total ** 2 == pytest.approx(found.parts["buffer"] ** 2 + noiseless.total ** 2, rel=0.02, abs=0)


def test_dco_noise_is_free_running_far_outside_the_loop():
    # So loud a DCO throws the loop out of the fine gear, so we read its
    # spectrum from the runs and check that the budget refuses them
    sources = RandomSources(dco_dbc=-80)
    settled = slice(figures.SETTLE_CYCLES * DIVISION, None)
    stimulus = np.zeros(figures.SETTLE_CYCLES + CYCLES)
    quiet = simulate(loop(), stimulus).output[settled]
    noisy = simulate(loop(), stimulus, sources).output[settled]
    frequency, _, density = spectra.grouped_psd(noisy, RATE, *BAND)
    density -= spectra.grouped_psd(quiet, RATE, *BAND)[2]
    high = frequency > 30e6
    expected = -80 - 20 * np.log10(frequency[high] / 1e6)
    assert np.mean(level_dbc(density[high]) - expected) == pytest.approx(0, abs=1.0)
    with pytest.raises(MeasurementError):
        budget(sources)


# Spectra file and plot

def test_spectra_file_round_trip_and_plot(noiseless, tmp_path):
    figures.write_spectra(noiseless, tmp_path / plots.SPECTRA, TARGET)
    carrier, columns = plots.read_spectra(tmp_path / plots.SPECTRA)
    assert carrier == TARGET
    assert np.allclose(columns["frequency_hz"], noiseless.frequency, rtol=1e-6, atol=0)
    assert np.allclose(columns["modulator"], noiseless.spectra["modulator"], rtol=1e-6, atol=0)
    assert np.allclose(columns["total"], noiseless.spectra["total"], rtol=1e-6, atol=0)
    plots.jitter_spectra(tmp_path, tmp_path)
    assert (tmp_path / "jitter_spectra.png").stat().st_size > 10000


@pytest.mark.parametrize("garble", ["drop a column", "nan", "no header", "falling frequency"])
def test_spectra_file_refuses_garbled_input(noiseless, tmp_path, garble):
    path = tmp_path / plots.SPECTRA
    figures.write_spectra(noiseless, path, TARGET)
    lines = path.read_text().splitlines()
    if garble == "drop a column":
        lines[2:] = [" ".join(line.split()[:-1]) for line in lines[2:]]
    elif garble == "nan":
        lines[5] = " ".join(["nan"] * len(lines[5].split()))
    elif garble == "no header":
        lines = lines[2:]
    else:
        lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        plots.read_spectra(path)

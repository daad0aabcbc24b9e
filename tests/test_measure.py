import numpy as np
import pytest

from agarin import measure
from agarin.measure import Corner, MeasureError

FLAT = 4e-9


def spectrum(low=1e5, high=1e11, per_decade=40):
    return np.logspace(np.log10(low), np.log10(high), int(np.log10(high / low) * per_decade) + 1)


def test_flat_density_integrates_to_its_known_rms():
    frequency = spectrum()
    rms = measure.integrated_noise(frequency, np.full(len(frequency), FLAT), 1e6, 32e9)
    assert rms == pytest.approx(FLAT * np.sqrt(32e9 - 1e6), rel=1e-6)


def test_only_the_band_counts():
    frequency = np.array([1e6, 1e9, 1e9 * (1 + 1e-9), 32e9, 40e9, 1e11])
    density = np.array([2e-9, 2e-9, 6e-9, 6e-9, 50e-9, 50e-9])
    rms = measure.integrated_noise(frequency, density, 1e6, 32e9)
    expected = np.sqrt((2e-9) ** 2 * (1e9 - 1e6) + (6e-9) ** 2 * (32e9 - 1e9))
    assert rms == pytest.approx(expected, rel=1e-6)

    # the two levels the other way round
    swapped = measure.integrated_noise(frequency, density[[2, 3, 0, 1, 4, 5]], 1e6, 32e9)
    assert swapped == pytest.approx(np.sqrt((6e-9) ** 2 * (1e9 - 1e6) + (2e-9) ** 2 * (32e9 - 1e9)), rel=1e-6)


def test_band_outside_the_sweep_fails():
    frequency = spectrum(1e6, 10e9)
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, np.full(len(frequency), FLAT), 1e6, 32e9)


def test_bad_spectra_fail():
    frequency = spectrum()
    density = np.full(len(frequency), FLAT)
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency[::-1], density, 1e6, 32e9)
    bad = density.copy()
    bad[3] = -1e-9
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, bad, 1e6, 32e9)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, bad, 1e6, 32e9)


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(MeasureError):
        measure.read_spectrum(path)
    path.write_text(" 1e6 4e-9\n 1e7 four\n")
    with pytest.raises(MeasureError):
        measure.read_spectrum(path)
    path.write_text(" 1e6 4e-9\n 1e7 4e-9\n")
    frequency, density = measure.read_spectrum(path)
    assert list(frequency) == [1e6, 1e7]


def corner_files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist


def test_missing_header_fails_before_any_run(tmp_path):
    _, netlist = corner_files(tmp_path)
    corner = Corner("tt", 0.7, tmp_path / "missing.spice", netlist, tmp_path / "run")
    with pytest.raises(MeasureError, match="header"):
        measure.measure_blocks(corner)
    assert not (tmp_path / "run").exists()


def test_missing_netlist_and_bad_supply_fail(tmp_path):
    header, netlist = corner_files(tmp_path)
    with pytest.raises(MeasureError, match="netlist"):
        measure.check_corner(Corner("tt", 0.7, header, tmp_path / "missing.spice", tmp_path))
    with pytest.raises(MeasureError, match="vdd"):
        measure.check_corner(Corner("tt", 7.0, header, netlist, tmp_path))
    measure.check_corner(Corner("tt", 0.7, header, netlist, tmp_path))


def test_environment(tmp_path):
    header, netlist = corner_files(tmp_path)
    told = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "0.665", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    corner = measure.corner_from_environment(told)
    assert (corner.name, corner.vdd, corner.header) == ("ss_cold", 0.665, header)
    for missing in ("SIGNOFF_HEADER", "SIGNOFF_VDD"):
        with pytest.raises(MeasureError):
            measure.corner_from_environment({key: value for key, value in told.items() if key != missing})
    with pytest.raises(MeasureError):
        measure.corner_from_environment(told | {"SIGNOFF_VDD": "low"})



def test_noise_deck_keeps_the_slicers_in_precharge(tmp_path):
    header, netlist = corner_files(tmp_path)
    deck = measure.noise_deck(Corner("tt", 0.7, header, netlist, tmp_path), "noise.txt")
    assert "Rclk clk 0 100" in deck
    assert sum(line.startswith("Xslicer") and " clk " in line for line in deck) == 4
    assert not any("PULSE" in line or "ckd" in line for line in deck)

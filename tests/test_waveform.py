import numpy as np
import pytest

from agarin.waveform import WaveformError, read_wrdata


def write(folder, text):
    path = folder / "out.txt"
    path.write_text(text)
    return path


def test_two_vectors(tmp_path):
    path = write(tmp_path, " 0.0e+00  1.0e-01  0.0e+00 -2.0e-01\n"
                           " 1.0e-12  3.0e-01  1.0e-12 -4.0e-01\n"
                           " 2.0e-12  5.0e-01  2.0e-12 -6.0e-01\n")
    time, values = read_wrdata(path, 2e-12, vectors=2)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert values[:, 0].tolist() == [0.1, 0.3, 0.5]
    assert values[:, 1].tolist() == [-0.2, -0.4, -0.6]


def test_one_vector_width_from_first_line(tmp_path):
    path = write(tmp_path, "0 1\n1 2\n2 4\n")
    time, values = read_wrdata(path, 2.0)
    assert values.shape == (3, 1)
    assert values[-1, 0] == 4.0


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", 1.0)


def test_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="no samples"):
        read_wrdata(write(tmp_path, "\n  \n"), 1.0)


def test_non_numeric_line(tmp_path):
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(write(tmp_path, "0 1\n1 nan?\n2 3\n"), 2.0)


def test_short_line(tmp_path):
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(write(tmp_path, "0 1 0 2\n1 1 1 2\n2 1\n"), 2.0, vectors=2)


def test_vector_count_must_match(tmp_path):
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(write(tmp_path, "0 1\n1 1\n"), 1.0, vectors=2)


def test_odd_columns(tmp_path):
    with pytest.raises(WaveformError, match="pairs"):
        read_wrdata(write(tmp_path, "0 1 2\n1 1 2\n"), 1.0)


@pytest.mark.parametrize("text", ["0 1\n2 2\n1 3\n", "1 1\n1 2\n1 3\n"])
def test_time_must_increase(tmp_path, text):
    with pytest.raises(WaveformError, match="increase"):
        read_wrdata(write(tmp_path, text), 1.0)


def test_time_scales_must_agree(tmp_path):
    with pytest.raises(WaveformError, match="time scales"):
        read_wrdata(write(tmp_path, "0 1 0 1\n1 1 1.5 1\n"), 1.0)


def test_run_short_of_stop_time(tmp_path):
    path = write(tmp_path, "0 1\n1e-9 1\n2e-9 1\n")
    assert read_wrdata(path, 2e-9)[0][-1] == 2e-9
    with pytest.raises(WaveformError, match="stop time"):
        read_wrdata(path, 2.5e-9)


def test_non_finite_value(tmp_path):
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(write(tmp_path, "0 1\n1 inf\n"), 1.0)


def test_repeated_time_keeps_last_sample(tmp_path):
    time, values = read_wrdata(write(tmp_path, "0 1\n1 2\n1 3\n2 4\n"), 2.0)
    assert list(time) == [0, 1, 2]
    assert list(values[:, 0]) == [1, 3, 4]

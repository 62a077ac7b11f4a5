import numpy as np
import pytest

import make_records
from meas import rawfile
from meas.rawfile import RawFileError

CONVERSION_NAMES = ["time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)", "i_pair_p", "i_pair_n"] + [
    f"v(xdut.{name})" for name in make_records.CORE_LEVELS]


def test_binary_and_ascii_agree(records):
    binary = rawfile.read(records / "conversion_lo.raw")
    text = rawfile.read(records / "conversion_ascii.raw")
    assert list(binary) == CONVERSION_NAMES
    assert list(text) == CONVERSION_NAMES
    for name in CONVERSION_NAMES:
        assert binary[name].dtype == np.float64
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14, atol=1e-300)


def test_transient_values(records):
    vectors = rawfile.read(records / "conversion_lo.raw")
    time = vectors["time"]
    assert time[0] == 0
    assert np.all(np.diff(time) > 0)

    # positive side is 0.6 V plus a 5 mV tone, so it stays within 0.6 +- 5 mV
    assert np.max(vectors["v(rf_p)"]) == pytest.approx(0.605, abs=2e-5)
    assert np.min(vectors["v(rf_n)"]) == pytest.approx(0.595, abs=2e-5)


def test_complex_ac(records):
    plot = rawfile.read_plots(records / "noise_ac.raw")[0]
    assert plot.complex
    assert plot.name == "AC Analysis"
    np.testing.assert_array_equal(plot.vectors["frequency"].real, [5.0e9, 5.4e9, 5.8e9])
    assert plot.vectors["v(rf_p)"].dtype == np.complex128

    # the two sides are driven in antiphase
    ratio = plot.vectors["v(rf_n)"] / plot.vectors["v(rf_p)"]
    np.testing.assert_allclose(ratio, -1, atol=1e-12)


def test_several_plots_in_one_file(records, tmp_path):
    joined = tmp_path / "joined.raw"
    joined.write_bytes((records / "noise_ac.raw").read_bytes() + (records / "noise_rf.raw").read_bytes())
    plots = rawfile.read_plots(joined)
    assert [plot.name.split(" ")[0] for plot in plots] == ["AC", "Noise"]
    assert "onoise_spectrum" in rawfile.read(joined, 1)
    assert "onoise_spectrum" in rawfile.read(joined, "noise spectral")
    assert "v(t_p)" in rawfile.read(joined)
    with pytest.raises(RawFileError, match="no plot named 'Transient'"):
        rawfile.read(joined, "Transient")
    with pytest.raises(RawFileError, match="plot 2 asked for"):
        rawfile.read(joined, 2)


def test_noise_vector_types(records):
    squared = rawfile.read_plots(records / "noise_rf.raw")[0]
    root = rawfile.read_plots(records / "noise_rf_root.raw")[0]
    assert squared.types["onoise_spectrum"] == "voltage^2-density"
    assert root.types["onoise_spectrum"] == "voltage-density"
    np.testing.assert_allclose(root.vectors["onoise_rs_p"] ** 2, squared.vectors["onoise_rs_p"], rtol=1e-12)


def header_end(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


@pytest.mark.parametrize("keep", [0.5, -8, -1])
def test_truncated_binary_fails(records, tmp_path, keep):
    data = (records / "conversion_lo.raw").read_bytes()
    points = len(rawfile.read(records / "conversion_lo.raw")["time"])
    start = header_end(data)
    cut = start + int((len(data) - start) * keep) if keep > 0 else len(data) + keep
    short = tmp_path / "short.raw"
    short.write_bytes(data[:cut])

    with pytest.raises(RawFileError) as error:
        rawfile.read(short)
    message = str(error.value)
    assert str(short) in message
    variables = len(CONVERSION_NAMES)
    assert f"expected {points} points of {variables} variables, found {(cut - start) // 8} values" in message


def test_header_without_data_fails(records, tmp_path):
    data = (records / "conversion_lo.raw").read_bytes()
    short = tmp_path / "header.raw"
    short.write_bytes(data[:data.index(b"Variables:\n") + 20])
    with pytest.raises(RawFileError, match="header ends before"):
        rawfile.read(short)


@pytest.mark.parametrize("cut", ["line", "number", "index"])
def test_truncated_ascii_fails(records, tmp_path, cut):
    text = (records / "conversion_ascii.raw").read_bytes()
    points = len(rawfile.read(records / "conversion_ascii.raw")["time"])
    if cut == "line":
        data = text[:len(text) // 2]
        data = data[:data.rindex(b"\n") + 1]
    elif cut == "number":
        # inside the last number, which still reads as a number
        data = text.rstrip()[:-6]
    else:
        # the last point's index and nothing after it
        last = f"{points - 1}\t".encode()
        data = text[:text.rindex(last) + len(last) - 1]
    short = tmp_path / "short_ascii.raw"
    short.write_bytes(data)

    with pytest.raises(RawFileError, match="truncated") as error:
        rawfile.read(short)
    assert str(short) in str(error.value)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty file"):
        rawfile.read(empty)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="missing.raw: cannot read"):
        rawfile.read(tmp_path / "missing.raw")


def test_garbled_ascii_value_fails(records, tmp_path):
    text = (records / "conversion_ascii.raw").read_text()
    lines = text.split("\n")
    value_line = next(number for number in range(40, 60) if lines[number].startswith("\t"))
    lines[value_line] = "\tnot-a-number"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(lines))
    with pytest.raises(RawFileError, match="not numbers"):
        rawfile.read(garbled)


def test_garbled_header_fails(records, tmp_path):
    data = (records / "conversion_lo.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Points: x", 1))
    with pytest.raises(RawFileError, match="'No. Points' is not a number"):
        rawfile.read(garbled)


def test_trailing_bytes_fail(records, tmp_path):
    longer = tmp_path / "longer.raw"
    longer.write_bytes((records / "conversion_lo.raw").read_bytes() + b"\x01" * 24)
    with pytest.raises(RawFileError, match="24 bytes after"):
        rawfile.read(longer)


def test_missing_vector_names_what_is_held(records):
    vectors = rawfile.read(records / "idle.raw")
    with pytest.raises(RawFileError, match=r"no vector 'v\(rf_p\)' \(holds time, v\(if_p\), v\(if_n\), i\(vdd\)\)"):
        rawfile.vector(vectors, "v(rf_p)", "idle.raw")

# ----------------------------------------------------------------------------
# test_waveform.py
# wrdata reader on good and garbled records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kustun import MeasurementError
from kustun.waveform import read_wrdata


def test_pairs_with_names(cases):
    record = read_wrdata(cases / "good_pairs.txt")
    assert record.scale_name == "time"
    assert record.names == ["v(tp)", "v(tn)"]
    np.testing.assert_allclose(record.time, [0, 1e-12, 2e-12, 3e-12])
    np.testing.assert_allclose(record.difference("v(tp)", "v(tn)"), [0, 0.03, 0.06, 0.09], atol=1e-12)


def test_single_scale_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency  v(t)  v(t)  mag(v(t))\n"
        " 1e9  1.0  2.0  2.236\n"
        " 2e9  3.0  -4.0  5.0\n"
    )
    record = read_wrdata(path)
    assert record.scale_name == "frequency"
    np.testing.assert_allclose(record["v(t)"], [1 + 2j, 3 - 4j])
    np.testing.assert_allclose(record["mag(v(t))"], [2.236, 5.0])


def test_without_header(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n 2 5 2 6\n")
    record = read_wrdata(path, names=["a", "b"])
    np.testing.assert_allclose(record["b"], [2, 4, 6])

    single = tmp_path / "single.txt"
    single.write_text(" 0 1 2\n 1 3 4\n")
    record = read_wrdata(single, single_scale=True)
    np.testing.assert_allclose(record["v2"], [2, 4])


@pytest.mark.parametrize("name", [
    "garbled_field.txt",
    "ragged_row.txt",
    "truncated.txt",
    "empty.txt",
    "header_only.txt",
    "nan_value.txt",
    "time_reversed.txt",
])
def test_garbled_record_fails(cases, name):
    with pytest.raises(MeasurementError):
        read_wrdata(cases / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_scale_columns_must_agree(tmp_path):
    path = tmp_path / "skew.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 3 1.5 4\n")
    with pytest.raises(MeasurementError, match="differs"):
        read_wrdata(path)


def test_unknown_vector_fails(cases):
    record = read_wrdata(cases / "good_pairs.txt")
    with pytest.raises(MeasurementError, match="no vector"):
        record["v(out)"]

import pytest

from quadmix import characterise


def rows(sweep, corner, points, figure, sample=0):
    return [{"sweep": sweep, "corner": corner, "point": label, "sample": str(sample), "figure": figure,
             "value": f"{value:g}", "status": "ok", "command": "", "commit": "abc"} for label, value in points]


def summary(records):
    return {(sweep, corner, figure): (value, note) for sweep, corner, figure, value, _, note in characterise.summarise(records)}


def test_crossing_interpolates_the_first_fall():
    assert characterise.crossing([0, 1, 2, 3], [5, 4, 2, 0], 3) == pytest.approx(1.5)
    assert characterise.crossing([0, 1, 2], [5, 4, 3.5], 3) is None


def test_span_around_the_peak():
    low, high = characterise.span([0.47, 0.48, 0.49, 0.5, 0.51, 0.52, 0.53], [20, 30, 40, 60, 40, 30, 20], 35)
    assert low == pytest.approx(0.485) and high == pytest.approx(0.515)
    assert characterise.span([0.49, 0.5, 0.51], [20, 25, 20], 30) == (None, None)


def test_labels_read_back():
    sweep = characterise.Sweep("blocker", "blocker", ["tt"])
    point = {"fblk": 80e6, "pblk_dbm": -10}
    assert characterise.point_of(sweep.label(point)) == point
    assert characterise.point_of(sweep.label({})) == {}


def test_compression_point_one_db_down():
    gains = [("pin_dbm_-40", 15.7), ("pin_dbm_-20", 15.6), ("pin_dbm_-14", 15.2), ("pin_dbm_-8", 13.7)]
    result = summary(rows("compression", "tt", gains, "gain_db"))
    assert float(result[("compression", "tt", "input_p1db_dbm")][0]) == pytest.approx(-14 + 6 * 0.5 / 1.5, abs=0.01)
    assert float(result[("compression", "tt", "small_signal_gain_db")][0]) == pytest.approx(15.7)


def test_no_compression_is_said_so():
    gains = [("pin_dbm_-40", 15.7), ("pin_dbm_-8", 15.2)]
    value, note = summary(rows("compression", "tt", gains, "gain_db"))[("compression", "tt", "input_p1db_dbm")]
    assert value == "" and "up to -8 dBm" in note


def test_worst_sample_in_both_orders():
    for order in ([58.0, 44.0, 51.0], [44.0, 58.0, 51.0]):
        records = [row for k, value in enumerate(order, start=1) for row in rows("iip2", "tt", [("nominal", value)], "iip2_dbm", k)]
        value, note = summary(records)[("iip2", "tt", "worst_iip2_dbm")]
        assert float(value) == 44.0 and f"sample {order.index(44.0) + 1}" in note


def test_failed_run_is_noted():
    records = rows("harmonic", "tt", [("frf_4.3392e+08", 15.7), ("frf_1.29776e+09", 6.2)], "gain_db")
    records.append({"sweep": "harmonic", "corner": "tt", "point": "frf_2.1616e+09", "sample": "", "figure": "failed",
                    "value": "", "status": "exit 1", "command": "", "commit": "abc"})
    result = summary(records)
    value, note = result[("harmonic", "tt", "harmonic3_rejection_db")]
    assert float(value) == pytest.approx(9.5) and "failed" in note
    assert ("harmonic", "tt", "harmonic5_rejection_db") not in result

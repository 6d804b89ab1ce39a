import pytest

from gleansize import report

HEADER = "row,where,value,unit,netlist"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER] + lines) + "\n")
    return path


def case(iref, supply, vdd=1.5):
    return {"vdd": vdd, "iref_ua": iref, "supply_ua": supply}


def test_the_extracted_values_of_each_corner_are_read(tmp_path):
    path = values(tmp_path, ["iref,tt,1.02,uA,layout", "iref,tt,1.0,uA,schematic",
                             "supply_current,tt,2.8,uA,layout", "iref_mc,tt sample 3,1.1,uA,layout"])
    assert report.extracted_values(path) == {"tt": {"iref": 1.02, "supply_current": 2.8}}


@pytest.mark.parametrize("lines, words", [
    (["iref,tt,one,uA,layout"], "is not a number"),
    (["iref,tt,1.0,uA"], "cannot read"),
    (["iref,tt,1.0,uA,layout", "iref,tt,1.1,uA,layout"], "a second value of iref at tt"),
])
def test_a_damaged_values_table_is_refused(tmp_path, lines, words):
    with pytest.raises(report.ValuesError, match=words):
        report.extracted_values(values(tmp_path, lines))


def test_a_missing_values_table_is_refused(tmp_path):
    with pytest.raises(report.ValuesError, match="cannot read"):
        report.extracted_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("extracted, out", [(0.909, True), (0.910, False), (1.111, False), (1.112, True)])
def test_a_prediction_just_past_its_tolerance_is_marked_in_both_senses(extracted, out):
    # 1.0 predicted against 0.909 is 10.01 % high, against 1.112 is 10.07 % low
    rows = report.bias_prediction_rows({"tt": case(1.0, 3.0)}, {"tt": {"iref": extracted, "supply_current": 3.0}})
    (iref,) = [row for row in rows if row[1] == "iref"]
    assert iref[5] == out


def test_the_error_is_a_fraction_of_the_extracted_figure():
    rows = report.bias_prediction_rows({"tt": case(1.0, 2.7)}, {"tt": {"iref": 1.25, "supply_current": 3.0}})
    errors = {row[1]: row[4] for row in rows}
    assert errors == {"iref": pytest.approx(-0.2), "supply_current": pytest.approx(-0.1)}


def test_a_corner_without_extracted_values_is_refused():
    with pytest.raises(report.ValuesError, match="no extracted values of iref, supply_current at ff_hot"):
        report.bias_prediction_rows({"tt": case(1.0, 3.0), "ff_hot": case(1.4, 3.9)},
                                    {"tt": {"iref": 1.0, "supply_current": 3.0}})


def test_a_crossing_is_left_to_its_own_report():
    rows = report.bias_prediction_rows({"tt": case(1.0, 3.0), "ss_cold_1v425": case(0.7, 1.9, 1.425)},
                                       {"tt": {"iref": 1.0, "supply_current": 3.0}})
    assert {row[0] for row in rows} == {"tt"}

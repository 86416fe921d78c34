import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/plots/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_fill_replaces_every_placeholder():
    assert datasheet.fill("gain {{gain}} dB, {{gain}} again", {"gain": "15.7"}) == "gain 15.7 dB, 15.7 again"


def test_fill_refuses_a_placeholder_that_nothing_gives():
    with pytest.raises(datasheet.DataError, match="noise"):
        datasheet.fill("{{gain}} and {{noise}}", {"gain": "15.7"})


def test_missing_signoff_run_fails(tmp_path):
    with pytest.raises(datasheet.DataError, match="values.csv"):
        datasheet.Run(tmp_path / "spec")


def test_missing_records_fail(tmp_path):
    with pytest.raises(datasheet.DataError, match="make characterise"):
        datasheet.Records(tmp_path)


def test_row_limits_of_the_configuration():
    limits = datasheet.row_limits(ROOT / "signoff/mixer.toml")
    assert set(limits) == {1, 2, 3, 4, 8}
    assert limits[4] == limits[8] == -30


def test_core_size_from_the_abstract(tmp_path):
    lef = tmp_path / "core.lef"
    lef.write_text("MACRO switch_core\n  CLASS BLOCK ;\n  SIZE 390.300 BY 443.900 ;\nEND switch_core\n")
    assert datasheet.core_size(lef) == (390.3, 443.9)
    lef.write_text("MACRO switch_core\nEND switch_core\n")
    with pytest.raises(datasheet.DataError):
        datasheet.core_size(lef)

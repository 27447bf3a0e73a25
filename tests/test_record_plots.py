# ----------------------------------------------------------------------------
# test_record_plots.py    Table of the records on the model
# ----------------------------------------------------------------------------

import pytest

from goslna import record_plots, spice, tone


def write_records(root, corners=record_plots.CORNERS, skip=None):
    for index, corner in enumerate(corners):
        folder = root / "spec" / "records" / corner
        folder.mkdir(parents=True)
        names = [name for name, _, _ in record_plots.RECORD_ROWS + record_plots.TYPICAL_ROWS]
        lines = [f"{name} = {index + 0.5}" for name in names if name != skip]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_table_has_every_figure_at_every_corner(tmp_path):
    write_records(tmp_path)
    lines = record_plots.records_table(tmp_path, "make records").splitlines()
    assert lines[0].endswith("from make records")
    assert lines[1] == "Figure,tt,ss_hot,ss_cold,ff_cold"
    assert '"Input 1 dB compression, model (dBm)",0.5,1.5,2.5,3.5' in lines
    assert "Transistor gain at the model's P1dB input (dB),0.50,,," in lines


def test_missing_corner_or_figure_fails(tmp_path):
    write_records(tmp_path / "a", corners=("tt", "ss_hot", "ff_cold"))
    with pytest.raises(tone.WaveformError):
        record_plots.records_table(tmp_path / "a", "run")
    write_records(tmp_path / "b", skip="p1db_in_dbm")
    with pytest.raises(spice.SpiceError):
        record_plots.records_table(tmp_path / "b", "run")

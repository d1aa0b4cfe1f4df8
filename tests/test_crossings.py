"""Crossings table tests"""

from lasso_notch.crossings import main

CONFIG = """
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 80
unit = "dB"
about = "Amplifier gain"

[[spec]]
name = "sampled"
figure = "amp.offset_mv"
max = 5
samples = 20
about = "Offset over seeds"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier gain | at least 80 | 46 | dB | hot | 46 | 84 | missed on the schematic |
"""


def write_run(folder, values):
    """Write a config, a values.csv and a table.md as a sign-off sim run leaves them."""
    (folder / "config.toml").write_text(CONFIG)
    spec = folder / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (spec / "table.md").write_text(TABLE)
    return [str(spec), "--config", str(folder / "config.toml"), "--benches", "amp", "--corners", "cold,hot"]


def test_table_has_one_column_a_corner(tmp_path, capsys):
    print("crossings: each corner's figure lands in its own column, in the order given")
    arguments = write_run(tmp_path, "gain,hot,46,dB,schematic\ngain,cold,84,dB,schematic\n")
    assert main(arguments) == 0
    output = capsys.readouterr().out
    lines = output.splitlines()
    start = lines.index("   * - gain (amp)")
    assert lines[start + 1:start + 5] == ["     - at least 80 dB", "     - 84", "     - 46", "     - missed on the schematic"]
    assert "sampled" not in output


def test_missing_figure_fails(tmp_path, capsys):
    print("crossings: a corner without a figure reads 'no figure' and fails")
    arguments = write_run(tmp_path, "gain,cold,84,dB,schematic\n")
    assert main(arguments) == 1
    assert "no figure" in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    print("crossings: a value that is not a number fails")
    arguments = write_run(tmp_path, "gain,cold,84,dB,schematic\ngain,hot,lots,dB,schematic\n")
    assert main(arguments) == 1


def test_missing_run_fails(tmp_path):
    print("crossings: a run folder without its files fails")
    assert main([str(tmp_path / "spec"), "--config", str(tmp_path / "none.toml"), "--benches", "amp", "--corners", "cold"]) == 1

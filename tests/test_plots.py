import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
latency,tt,2.391,ns,schematic
latency,slow,3.406,ns,schematic
latency,tt period_ns=5.0 vdd=1.62,2.9,ns,schematic
latency,tt period_ns=5.0 vdd=1.98,2.1,ns,schematic
power,tt,2.476,mW,schematic
search,tt,0.0,,schematic
"""

RACES = """race_done                          1.60401e-09
race 0 words none: multi 0, race_done after 7.03393E-10 s, gap 1.83802E-10 s, race_done at 1.21689E-09 s, match_en to race_done 7.78302E-10 s
race 1 words 15: multi 0, race_done after 8.31584E-10 s, gap 1.46383E-10 s, race_done at 1.34508E-09 s, match_en to race_done 9.06494E-10 s
race 2 words 0+15: multi 1, race_done after 1.10838E-09 s, gap 9.20122E-10 s, race_done at 1.62188E-09 s, match_en to race_done 1.18329E-09 s
race 3 words all: multi 1, race_done after 1.01037E-09 s, gap 1.38651E-09 s, race_done at 1.52387E-09 s, match_en to race_done 1.08528E-09 s
race 4 words 0: multi 0, race_done after 8.40622E-10 s, gap 1.36631E-10 s, race_done at 1.35412E-09 s, match_en to race_done 9.15532E-10 s
race 19 words 0+1: multi 1, race_done after 1.10282E-09 s, gap 9.31272E-10 s, race_done at 1.61632E-09 s, match_en to race_done 1.17773E-09 s
wrong_decisions = 0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_by_row_corner_and_condition(tmp_path):
    values = plots.read_values(write(tmp_path, "values.csv", VALUES))
    assert plots.pick(values, "latency", "slow") == 3.406
    assert plots.pick(values, "latency", "tt", vdd=1.62) == 2.9
    assert plots.pick(values, "latency", "tt", vdd=1.98) == 2.1
    assert plots.pick(values, "power", "tt") == 2.476
    assert values[2].conditions == {"period_ns": 5.0, "vdd": 1.62}
    assert values[5].unit == ""


def test_a_value_not_there_or_there_twice_fails(tmp_path):
    values = plots.read_values(write(tmp_path, "values.csv", VALUES))
    with pytest.raises(ValueError):
        plots.pick(values, "latency", "fast")
    with pytest.raises(ValueError):
        plots.pick(values, "latency", "tt", vdd=1.8)
    # two latency rows at tt with period_ns=5.0
    with pytest.raises(ValueError):
        plots.pick(values, "latency", "tt", period_ns=5.0)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nlatency,tt,2.391,ns\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nlatency,tt,2.3.1,ns,schematic\n",
    "row,where,value,unit,netlist\nlatency,tt,,ns,schematic\n",
    "row,where,value,unit,netlist\nlatency,tt vdd:1.62,2.9,ns,schematic\n",
    "row,where,value,unit,netlist\nlatency,,2.9,ns,schematic\n",
    "row,where,value,unit,netlist\nlatency,tt,2.9,ns\n",
    "row,where,value,unit,netlist\nlatency,tt sample x,2.9,ns,schematic\n",
    "row,where,value,unit,netlist\nlatency,tt typical,2.9,ns,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_values(write(tmp_path, "values.csv", text))


def test_a_sweep_in_parts_reads_as_one_table(tmp_path):
    low = write(tmp_path, "low.csv", "row,where,value,unit,netlist\nlatency,tt vdd=1.62,2.9,ns,schematic\n")
    high = write(tmp_path, "high.csv", "row,where,value,unit,netlist\nlatency,tt vdd=1.98,2.1,ns,schematic\n")
    values = plots.read_tables([low, high])
    assert plots.pick(values, "latency", "tt", vdd=1.62) == 2.9
    assert plots.pick(values, "latency", "tt", vdd=1.98) == 2.1
    # the same run given twice is there twice, and fails
    with pytest.raises(ValueError):
        plots.pick(plots.read_tables([low, low]), "latency", "tt", vdd=1.62)


def run_folder_of(tmp_path, bench, name, log, text):
    folder = tmp_path / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_run_folders_of_a_sweep(tmp_path):
    search = run_folder_of(tmp_path, "search", "tt_period_ns_5.0_vdd_1.62", "command.log",
                           "errors = 0\nlatency_ns = 2.89732\nmodel_latency_ns = 3.033\n")
    power = run_folder_of(tmp_path, "power", "tt_period_ns_5.0_temp_-5", "run.log",
                          "idd_ma = 1.23\navg_mw = 2.01981\n")
    latency, power_value = plots.read_run(search), plots.read_run(power)
    assert (latency.row, latency.corner, latency.value, latency.unit) == ("latency", "tt", 2.89732, "ns")
    assert latency.conditions == {"period_ns": 5.0, "vdd": 1.62}
    assert (power_value.row, power_value.value, power_value.conditions) == ("power", 2.01981, {"period_ns": 5.0, "temp": -5.0})
    values = plots.read_tables([search, write(tmp_path, "v.csv", VALUES)])
    assert plots.pick(values, "latency", "tt", vdd=1.98) == 2.1
    # VALUES has its own run at 1.62 V, so that point is there twice
    with pytest.raises(ValueError):
        plots.pick(values, "latency", "tt", vdd=1.62)


@pytest.mark.parametrize("bench, name, log, text", [
    ("search", "tt_period_ns_5.0_vdd_1.62", "command.log", "latency_ns = 2.8\nlatency_ns = 2.9\n"),
    ("search", "tt_period_ns_5.0_vdd_1.62", "command.log", "latency_ns = 2.8.9\n"),
    ("search", "tt_period_ns_5.0_vdd_1.62", "command.log", "errors = 0\n"),
    ("search", "typ_vdd_1.62", "command.log", "latency_ns = 2.8\n"),
    ("search", "tt_vdd_x", "command.log", "latency_ns = 2.8\n"),
    ("discrim", "tt", "run.log", "latency_ns = 2.8\n"),
])
def test_garbled_run_folders_fail(tmp_path, bench, name, log, text):
    with pytest.raises(ValueError):
        plots.read_run(run_folder_of(tmp_path, bench, name, log, text))


def test_run_folder_with_no_log_fails(tmp_path):
    folder = tmp_path / "spec" / "power" / "tt_vdd_1.98"
    folder.mkdir(parents=True)
    with pytest.raises(ValueError):
        plots.read_run(folder)


def test_samples_and_statistics_are_kept_apart(tmp_path):
    text = VALUES + ("discrimination,slow sample 1,0.0,,schematic\n"
                     "discrimination,slow sample 2,1.0,,schematic\n"
                     'discrim_margin,"slow, sigma/mean of 30 samples",0.3006,,schematic\n'
                     "discrim_margin,slow,0.1886,ns,schematic\n")
    values = plots.read_values(write(tmp_path, "v.csv", text))
    samples = [v for v in values if v.row == "discrimination"]
    assert [(v.corner, v.detail, v.value) for v in samples] == [("slow", "sample 1", 0.0), ("slow", "sample 2", 1.0)]
    spread = [v for v in values if v.row == "discrim_margin" and v.detail]
    assert [(v.corner, v.detail, v.value) for v in spread] == [("slow", "sigma/mean of 30 samples", 0.3006)]
    # a pick is of the plain run alone
    assert plots.pick(values, "discrim_margin", "slow") == 0.1886
    with pytest.raises(ValueError):
        plots.pick(values, "discrimination", "slow")


def test_the_ci_values_table_reads(tmp_path):
    values = plots.read_values(ROOT / "runs" / "ci_values.csv")
    assert plots.pick(values, "latency", "slow") == 3.46997
    assert plots.pick(values, "search_250", "slow", period_ns=4) == 22


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_values(tmp_path / "values.csv")


def test_race_delays_by_match_count(tmp_path):
    # all 16 (1.010 ns) is faster than words 0 and 15 (1.108 ns), so a swapped pair shows;
    # the other words' races (word 0 alone, words 0 and 1) are not read
    assert plots.race_delays(write(tmp_path, "run.log", RACES)) == pytest.approx([0.703393, 0.831584, 1.10838, 1.01037])
    swapped = RACES.replace("words 0+15:", "words x:").replace("words all:", "words 0+15:").replace("words x:", "words all:")
    assert plots.race_delays(write(tmp_path, "run.log", swapped)) == pytest.approx([0.703393, 0.831584, 1.01037, 1.10838])


@pytest.mark.parametrize("change", [
    ("race 3 words all: multi 1, race_done after 1.01037E-09 s,", ""),
    ("words all:", "words 0+15:"),
    ("words 15:", "words 14:"),
    ("after 1.01037E-09 s", "after nan% s"),
    ("after 1.01037E-09 s", "after nan s"),
    ("after 1.01037E-09 s", "after -1.01037E-09 s"),
    ("race_done after 8.31584E-10 s", "race_done after s"),
])
def test_garbled_races_fail(tmp_path, change):
    assert change[0] in RACES
    with pytest.raises(ValueError):
        plots.race_delays(write(tmp_path, "run.log", RACES.replace(*change)))


def test_run_folder_of_a_corner(tmp_path):
    for name in ["slow_vref_ohm_1000.0", "sf_vref_ohm_1000.0", "tt_vref_ohm_1000.0"]:
        (tmp_path / name).mkdir()
    assert plots.run_folder(tmp_path, "slow").name == "slow_vref_ohm_1000.0"
    assert plots.run_folder(tmp_path, "sf").name == "sf_vref_ohm_1000.0"
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "fast")
    (tmp_path / "tt_vref_ohm_100.0").mkdir()
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "tt")
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path / "none", "tt")


def test_standby_figures(tmp_path):
    record = write(tmp_path, "clk.txt", "text\nsleep_clk fast: idd_sleep=-1.1e-05, idd_ua=11.4, "
                                        "readback_errors=2\nNot a sign-off.\n")
    assert plots.standby_clk_running(record) == (11.4, 2)


@pytest.mark.parametrize("text", ["", "sleep_clk fast: idd_ua=11.4\n", "sleep_clk fast: idd_ua=x, readback_errors=0\n",
                                  "sleep_clk fast: idd_ua=1, readback_errors=0\nsleep_clk fast: idd_ua=2, readback_errors=0\n"])
def test_garbled_clk_running_record_fails(tmp_path, text):
    with pytest.raises(ValueError):
        plots.standby_clk_running(write(tmp_path, "clk.txt", text))


def test_limits_come_from_the_locked_file(tmp_path):
    assert plots.limit("latency") == 3.5
    assert plots.limit("stability", "min") == 60
    with pytest.raises(ValueError):
        plots.limit("latency", "min")
    with pytest.raises(ValueError):
        plots.limit("no_such_row")

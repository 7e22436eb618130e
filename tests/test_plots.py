import importlib.util
import shutil
import struct
import subprocess
import zlib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
CORNERS = ["tt", "slow", "fast"]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """GDS of the four drawn cells as plain boxes of known size, written by klayout."""
    folder = tmp_path_factory.mktemp("layout")
    script = folder / "boxes.py"
    script.write_text(
        "import klayout.db as db\n"
        "for name, width, height in [('regulator', 235000, 253500), ('ptat_ring', 77600, 16000),"
        " ('comp_bias', 14600, 7400), ('comp_ring', 54000, 41000)]:\n"
        "    layout = db.Layout()\n"
        "    layout.dbu = 0.001\n"
        "    cell = layout.create_cell(name)\n"
        "    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, width, height))\n"
        f"    layout.write('{folder}/' + name + '.gds')\n")
    subprocess.run(["klayout", "-b", "-r", str(script)], check=True, capture_output=True)
    return folder


QUIET_VECTORS = ("time", "v(start)", "v(done)", "v(err)", "v(vreg)", "v(xdut.gate)", "i(vdda)", "i(vddd)")


def quiet_conversion(path):
    """An n = 16 conversion as ngspice's wrdata writes it: START at 0.25 us, VREG rising from
    1 us with a 0.7 us time constant, the gate from 7.00 to 7.35 us and DONE at 7.62 us."""
    time = np.arange(801) * 10e-9
    columns = [
        time,
        np.where(time >= 250e-9, 1.2, 0.0),
        np.where(time >= 7.62e-6, 1.2, 0.0),
        np.zeros_like(time),
        np.where(time > 1e-6, 1.2 * (1 - np.exp(-(time - 1e-6) / 0.7e-6)), 4e-5),
        np.where((time >= 7.0e-6) & (time < 7.35e-6), 1.2, 0.0),
        np.where((time > 0.5e-6) & (time < 7.4e-6), -110e-6, 0.0),
        np.full_like(time, -2e-6),
    ]
    lines = ["".join(f" {name:<16}" for name in QUIET_VECTORS)]
    lines += ["".join(f"{value: .9e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The stored run with its conversion waveform written here."""
    folder = tmp_path_factory.mktemp("run") / "run"
    shutil.copytree(RUN, folder)
    quiet_conversion(folder / "rubtsense/spec/conversion/tt/quiet.data")
    return folder


def arguments(run, out, layout, records=CASES / "model_records.csv", *extra):
    return ["--run", str(run), "--records", str(records), "--out", str(out), "--layout", str(layout), *extra]


# COMMAND LOGS
def test_figures_are_read_by_name():
    figures = plots.read_figures(RUN / "rubtsense/spec/conversion/tt/command.log")
    assert figures["supply_ua"] == pytest.approx(170.321)
    assert figures["code"] == 109


@pytest.mark.parametrize("case", ["figures_garbled.log", "figures_cut.log"])
def test_garbled_or_cut_log_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_figures(CASES / case)


def test_missing_log_fails_as_missing():
    with pytest.raises(plots.MissingInput):
        plots.read_figures(CASES / "no_such.log")


def test_trim_residuals_come_in_temperature_order():
    trim = plots.load_trim(RUN, CORNERS)
    assert list(trim["tt"]["temps"]) == [-40, -10, 27, 50, 80, 100, 120]
    assert trim["tt"]["residuals"][-1] == pytest.approx(-0.94)
    assert trim["slow"]["residuals"][1] == pytest.approx(-1.39)


# WRDATA TABLES
def test_ac_table_reads_each_vector():
    data = plots.read_ac(CASES / "regulator_ac.data")
    assert data["frequency"][0] == 1.0 and data["frequency"][-1] == pytest.approx(1e8)
    assert data["loop_db"][0] == pytest.approx(63.3, abs=0.01)
    assert data["loop_phase"][0] < 0


def test_wide_line_is_read_whole():
    # The line with a three-digit exponent is longer, so every column is read and checked.
    data = plots.read_ac(CASES / "regulator_ac_wide.data")
    assert data["rejection"][4] == pytest.approx(1e-120, rel=1e-6)
    assert data["rejection"][5] == pytest.approx(plots.read_ac(CASES / "regulator_ac.data")["rejection"][5])


@pytest.mark.parametrize("case", ["regulator_ac_truncated.data", "regulator_ac_garbled.data",
                                  "regulator_ac_complex.data", "regulator_ac_header_only.data", "truncated.data", "garbled_nan.data",
                                  "text_only.data"])
def test_garbled_or_truncated_ac_table_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_ac(CASES / case)


def test_missing_ac_table_fails_as_missing():
    with pytest.raises(plots.MissingInput):
        plots.read_ac(CASES / "no_such.data")


def test_startup_columns_match_a_full_read(run):
    path = run / "rubtsense/spec/conversion/tt/quiet.data"
    data = plots.read_wrdata(path, plots.STARTUP_VECTORS)
    table = np.loadtxt(path, skiprows=1)
    assert np.array_equal(data["v(vreg)"], table[:, 4])
    assert np.array_equal(data["v(xdut.gate)"], table[:, 5])


def test_startup_table_without_the_gate_fails(tmp_path, run):
    text = (run / "rubtsense/spec/conversion/tt/quiet.data").read_text()
    path = tmp_path / "quiet.data"
    path.write_text(text.replace("v(xdut.gate)", "v(xdut.open)", 1))
    with pytest.raises(plots.InputError, match="v\\(xdut.gate\\)"):
        plots.read_wrdata(path, plots.STARTUP_VECTORS)


# MODEL RECORDS
def test_records_by_corner():
    records = plots.read_records(CASES / "model_records.csv", CORNERS)
    assert set(records) == set(CORNERS)
    assert records["tt"]["temp_c"][0] == -40 and records["tt"]["temp_c"][-1] == 120
    assert records["fast"]["code"][0] > records["slow"]["code"][0]


@pytest.mark.parametrize("case", ["model_records_short.csv", "model_records_cut.csv",
                                  "model_records_garbled.csv", "regulator_ac.data"])
def test_garbled_or_truncated_records_fail(case):
    with pytest.raises(plots.InputError):
        plots.read_records(CASES / case, CORNERS)


def test_records_lacking_a_corner_fail():
    with pytest.raises(plots.InputError, match="cold"):
        plots.read_records(CASES / "model_records.csv", CORNERS + ["cold"])


def test_missing_records_fail_as_missing():
    with pytest.raises(plots.MissingInput):
        plots.read_records(CASES / "no_such.csv", CORNERS)


# RUN TABLES
def test_values_and_report_of_the_run():
    values = plots.read_values(RUN / "rubtsense/spec/values.csv")
    assert {"row": "rejection", "where": "fast", "value": 36.76, "unit": "dB", "netlist": "schematic"} in values
    report = plots.read_report(RUN / "rubtsense/report.json")
    assert report["verdict"] == "OPEN"
    assert report["items"]["agreement"]["pending"].startswith("not built yet")


def test_cut_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((RUN / "rubtsense/report.json").read_text()[:300])
    with pytest.raises(plots.InputError):
        plots.read_report(path)


def test_values_with_a_word_for_a_number_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidual,tt,about one,°C,schematic\n")
    with pytest.raises(plots.InputError):
        plots.read_values(path)


def test_source_follows_the_cells_of_each_bench():
    folder = RUN / "rubtsense"
    assert plots.bench_source(folder, "trim", {"schematic"}) == "extracted oscillators, schematic regulator"
    assert plots.bench_source(folder, "regulator_ac", {"schematic"}) == "extracted comp_bias, schematic regulator"
    assert plots.bench_source(folder, "model", {"model"}) == "model"


def test_where_splits_into_corner_and_condition():
    assert plots.split_where("slow temp=-40", CORNERS) == ("slow", "temp=-40")
    assert plots.split_where("tt, 3sigma of 20 samples", CORNERS) == ("tt", "3sigma of 20 samples")
    assert plots.condition_text(["tt", "fast"], "temp=-40") == "tt, fast; -40 °C"


def test_limits_read_both_ways():
    rows = {row.name: row for row in plots.read_configuration(ROOT / "signoff", "rubtsense").rows}
    assert plots.limit_text(rows["ptat_period"]) == "10 to 40"
    assert plots.limit_text(rows["rejection"]) == "≥ 20"
    assert plots.limit_text(rows["residual_mismatch"]) == "3σ ≤ 2"


# GDS BOUNDING BOXES
def test_areas_from_the_gds(layout):
    boxes = plots.read_areas(layout, plots.DRAWN)
    assert boxes["comp_ring"] == pytest.approx((54.0, 41.0))
    assert boxes["ptat_ring"] == pytest.approx((77.6, 16.0))
    assert boxes["regulator"] == pytest.approx((235.0, 253.5))


def test_missing_gds_fails_as_missing(tmp_path):
    with pytest.raises(plots.MissingInput, match="make layout"):
        plots.read_areas(tmp_path, plots.DRAWN)


def test_unreadable_gds_fails(tmp_path, layout):
    for cell in plots.DRAWN:
        shutil.copy(layout / f"{cell}.gds", tmp_path / f"{cell}.gds")
    (tmp_path / "comp_bias.gds").write_bytes(zlib.compress(b"not a layout") * 4)
    with pytest.raises(plots.InputError):
        plots.read_areas(tmp_path, plots.DRAWN)


# ACCURACY, VREF AND ENERGY
def linear_trim_bench():
    temps = np.array([-40.0, 27.0, 80.0, 120.0])
    return {"tt": {"temps": temps, "ratios": 6.0 + 0.015 * temps, "residuals": np.zeros(4), "residual_c": 0.0,
                   "one_point_residual_c": 0.5, "corrected_residual_c": 0.25}}


def table_rows(text):
    rows, row = [], None
    for line in text:
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
        elif line.strip() == "     -" and row is not None:
            row.append("")
    return rows


def test_quantized_error_rounds_the_trim_codes_and_the_reading():
    # Trim codes 5530 and 7373. At n = 16 and 27 °C the reading 102.48 rounds to 102, which
    # reads 24.98 °C, the worst of the four points.
    inputs = plots.Inputs(found={"trim": linear_trim_bench()})
    rows = table_rows(plots.accuracy_text(inputs))
    assert rows[1] == ["tt", "unquantized", "0", "0.5", "0.25"]
    assert float(rows[3][2]) == pytest.approx(2.02, abs=0.01)
    assert float(rows[2][2]) < 0.1


def test_vref_sensitivity_is_the_log_slope_times_r_over_the_trim_slope():
    inputs = plots.Inputs(found={"trim": linear_trim_bench(), "model": {"tt": {"vreg_sensitivity_per_v": 0.8}}})
    rows = table_rows(plots.vref_text(inputs))
    # R = 6.675 at 45 °C and a slope of 0.015 per °C: 0.8 x 6.675 / 0.015 = 356 °C per V
    assert rows[1][4] == "0.356"
    assert float(rows[1][5]) == pytest.approx(0.5 / 0.356, abs=0.01)


def test_energy_integrates_both_supplies_from_start_to_done(run):
    configuration = plots.read_configuration(ROOT / "signoff", "rubtsense")
    energy = plots.load_energy(run, configuration)["tt"]
    assert list(plots.load_energy(run, configuration)) == ["tt"]
    assert energy["start_to_done_s"] == pytest.approx(7.37e-6, abs=2e-8)
    # 110 uA at 3.3 V from 0.5 to 7.4 us and 2 uA at 1.2 V from START to DONE
    assert energy["analog_j"] == pytest.approx(3.3 * 110e-6 * 6.9e-6 + 1.2 * 2e-6 * 7.37e-6, rel=0.01)
    assert energy["window_w"] == pytest.approx(3.3 * 110e-6 + 1.2 * 2e-6, rel=1e-3)


def test_energy_without_a_gate_fails(tmp_path, run):
    copy = shutil.copytree(run, tmp_path / "run")
    path = copy / "rubtsense/spec/conversion/tt/quiet.data"
    table = np.loadtxt(path, skiprows=1)
    table[:, 5] = 0.0
    path.write_text(path.read_text().splitlines()[0] + "\n" + "\n".join(
        "".join(f"{value: .9e} " for value in row) for row in table) + "\n")
    with pytest.raises(plots.InputError, match="no crossing"):
        plots.load_energy(copy, plots.read_configuration(ROOT / "signoff", "rubtsense"))


# WHOLE RUN
def test_whole_run_writes_every_plot_and_table(tmp_path, layout, run, capsys):
    assert plots.main(arguments(run, tmp_path, layout)) == 0
    names = [name for name, _, _ in plots.PLOTS]
    for name in names:
        width, height = png_size(tmp_path / name)
        assert 650 <= width <= 750
        assert (tmp_path / name).stat().st_size < 100_000
    text = (tmp_path / "datasheet_figures.rst").read_text()
    assert text.splitlines()[0].startswith(".. Generated by doc/plots.py")
    assert "extracted comp_bias, schematic regulator" in text
    assert "not measured" in text
    assert "pending (not built yet)" in text
    assert "``resolution_c``" in text
    assert "2214.0" in text


# Runs that must stop are given a layout folder without GDS, so that klayout is not started.
@pytest.mark.parametrize("missing", [
    "rubtsense/spec/regulator_ac/slow/regulator_ac.data",
    "rubtsense/spec/model/fast/command.log",
    "rubtsense/spec/trim/tt_sample_2/command.log",
    "rubtsense/spec/conversion/tt/quiet.data",
    "comp_ring/report.json",
])
def test_missing_input_stops_the_run_and_writes_nothing(tmp_path, capsys, run, missing):
    copy = tmp_path / "run"
    shutil.copytree(run, copy)
    (copy / missing).unlink()
    out = tmp_path / "out"
    assert plots.main(arguments(copy, out, tmp_path / "no_layout")) == 1
    assert missing.split("/")[-1] in capsys.readouterr().err
    assert not out.exists()


def test_missing_records_stop_the_run(tmp_path, capsys, run):
    out = tmp_path / "out"
    assert plots.main(arguments(run, out, tmp_path / "no_layout", CASES / "no_such.csv")) == 1
    assert "no_such.csv" in capsys.readouterr().err
    assert not out.exists()


def test_allow_missing_skips_only_what_the_file_feeds(tmp_path, run):
    copy = tmp_path / "run"
    shutil.copytree(run, copy)
    for corner in CORNERS:
        (copy / f"rubtsense/spec/regulator_ac/{corner}/regulator_ac.data").unlink()
    out = tmp_path / "out"
    assert plots.main(arguments(copy, out, tmp_path / "no_layout", CASES / "model_records.csv", "--allow-missing")) == 0
    assert not (out / "datasheet_regulator_ac.png").exists()
    assert (out / "datasheet_startup.png").exists()


def test_allow_missing_still_refuses_a_garbled_file(tmp_path, run):
    run = shutil.copytree(run, tmp_path / "run")
    shutil.copy(CASES / "regulator_ac_garbled.data", run / "rubtsense/spec/regulator_ac/tt/regulator_ac.data")
    out = tmp_path / "out"
    assert plots.main(arguments(run, out, tmp_path / "no_layout", CASES / "model_records.csv", "--allow-missing")) == 1
    assert not out.exists()


def test_row_outside_the_configuration_fails(tmp_path, capsys, run):
    run = shutil.copytree(run, tmp_path / "run")
    values = run / "comp_bias/spec/values.csv"
    values.write_text(values.read_text() + "stray_row,tt,1.0,,schematic\n")
    assert plots.main(arguments(run, tmp_path / "out", tmp_path / "no_layout")) == 1
    assert "stray_row" in capsys.readouterr().err


# LAYOUT PICTURES
labels_spec = importlib.util.spec_from_file_location("plot_labels", ROOT / "doc" / "plot_labels.py")
plot_labels = importlib.util.module_from_spec(labels_spec)
labels_spec.loader.exec_module(plot_labels)


def rendering(folder, cell, box):
    image = folder / f"{cell}.png"
    plot_labels.plt.imsave(image, np.ones((40, 80, 3)))
    (folder / f"{cell}.json").write_text(f'{{"cell": "{cell}", "box_um": {list(box)}}}')
    return image


def test_layout_picture_is_written(tmp_path, monkeypatch):
    image = rendering(tmp_path, "comp_ring", (1.3, 0.2, 55.3, 41.2))
    out = tmp_path / "out.png"
    monkeypatch.setattr("sys.argv", ["plot_labels", "--image", str(image), "--out", str(out)])
    plot_labels.main()
    width, height = png_size(out)
    assert 600 < width < 1200 and height > 400


def test_layout_picture_of_an_unknown_cell_fails(tmp_path, monkeypatch):
    image = rendering(tmp_path, "nocell", (0, 0, 10, 10))
    monkeypatch.setattr("sys.argv", ["plot_labels", "--image", str(image), "--out", str(tmp_path / "out.png")])
    with pytest.raises(SystemExit, match="no groups for nocell"):
        plot_labels.main()


def test_scale_bar_is_about_an_eighth_of_the_width():
    assert plot_labels.scale_length(77.6) == 10
    assert plot_labels.scale_length(14.6) == 2
    assert plot_labels.scale_length(300) == 50

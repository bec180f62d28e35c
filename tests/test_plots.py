import json
import math

import numpy
import pytest

from docs import plots
from meas import wrdata
from model import sim
from tests.cases import records

POST_LOG = "window 2: sequencer count 33, counted in ngspice 33, ideal 32\nerr_counts = 1\nidd_ua = 46.612\n"
COMMAND_LOG = "model sweep -6.0 dBFS: signal -6.00 dBFS\nsndr_db = 83.79\nsnr_peak_db = 85.36\n"


def window_run(tmp_path, name="slow_window_2.0", text=POST_LOG):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "post.log").write_text(text)
    return folder


def test_half_scale_tone_peaks_at_minus_6_dbfs():
    count = 4096
    samples = 0.5 * numpy.sin(2 * math.pi * 67 * numpy.arange(count) / count)
    frequency, level = plots.spectrum_dbfs(samples, clock_hz=count)
    peak = int(numpy.argmax(level))
    assert frequency[peak] == pytest.approx(67.0)
    assert level[peak] == pytest.approx(-6.02, abs=0.01)


def test_garbled_samples_fail():
    with pytest.raises(wrdata.DataError):
        plots.spectrum_dbfs([0.0, math.nan] * 1024)
    with pytest.raises(wrdata.DataError):
        plots.spectrum_dbfs([1.0] * 100)


def test_post_log_read(tmp_path):
    result = plots.read_window(window_run(tmp_path))
    assert (result["corner"], result["window"], result["count"], result["ideal"]) == ("slow", 2, 33, 32)
    assert result["error"] == 1 and result["idd_ua"] == pytest.approx(46.612)


@pytest.mark.parametrize("name, text", [
    ("slow_window_2.0", "window 2: sequencer count 33, counted in ngspice 33, ideal 32\n"),
    ("slow_window_2.0", POST_LOG.replace("err_counts = 1", "err_counts = -1")),
    ("slow_window_2.0", POST_LOG + "error: window 2: the sequencer's count differs\n"),
    ("slow_window_1.0", POST_LOG),
    ("cold_window_2.0", POST_LOG),
    ("slow_2", POST_LOG),
])
def test_garbled_post_log_fails(tmp_path, name, text):
    with pytest.raises(plots.PlotError):
        plots.read_window(window_run(tmp_path, name, text))


def test_missing_post_log_fails(tmp_path):
    (tmp_path / "tt_window_1.0").mkdir()
    with pytest.raises(plots.PlotError):
        plots.read_window(tmp_path / "tt_window_1.0")
    with pytest.raises(plots.PlotError):
        plots.count_windows(tmp_path / "nothing")


def test_running_error_from_record(tmp_path):
    # window 1 (u = +1/2) released at posedge 10, y high at posedges 13 to 110: 98 ones against 96
    path = tmp_path / "count.txt"
    records.count_record(path, [{"number": 1, "release": 10, "ones": set(range(13, 13 + 98)),
                                 "count": 98, "valid": 141}])
    errors = plots.running_error(wrdata.read(path), 0.5)
    assert len(errors) == 128
    assert errors[0] == pytest.approx(0.25)
    assert errors[97] == pytest.approx(98 - 0.75 * 98)
    assert errors[-1] == pytest.approx(2.0)


def test_record_must_agree_with_post_log(tmp_path):
    folder = window_run(tmp_path, "tt_window_1.0",
                        "window 1: sequencer count 97, counted in ngspice 97, ideal 96\nerr_counts = 1\n"
                        "idd_ua = 69.5\n")
    records.count_record(folder / "count.txt", [{"number": 1, "release": 10, "ones": set(range(13, 13 + 98)),
                                                 "count": 98, "valid": 141}])
    with pytest.raises(plots.PlotError):
        plots.count_windows(tmp_path)


def test_y_delays_by_corner_from_records(tmp_path):
    # window 1 records at tt (y 14 ns after the clk edge starts, crossing 2.5 ns later) and at fast
    # (30 ns for the rise after posedge 12, 10 ns for the fall after posedge 110, and mod_rst set
    # again after posedge 130 with y, high again from posedge 130, cleared 7 ns after that clk fall),
    # and a slow run with no record, which gives no figure
    text = "window 1: sequencer count 98, counted in ngspice 98, ideal 96\nerr_counts = 2\nidd_ua = 69.5\n"
    window = {"number": 1, "release": 10, "ones": set(range(13, 13 + 98)), "count": 98, "valid": 141}
    records.count_record(window_run(tmp_path, "tt_window_1.0", text) / "count.txt", [window],
                         y_late=lambda k: 14e-9)
    window = {**window, "ones": window["ones"] | {131, 132}}
    records.count_record(window_run(tmp_path, "fast_window_1.0", text) / "count.txt", [window],
                         y_late=lambda k: 10e-9 if k > 50 else 30e-9, reset=(130, 7e-9))
    window_run(tmp_path, "slow_window_1.0", text)
    corners = plots.y_delay_by_corner(plots.count_windows(tmp_path))
    assert sorted(corners) == ["fast", "tt"]
    assert corners["tt"]["run"][:2] == pytest.approx((16.5e-9, 16.5e-9), abs=1e-12)
    assert corners["fast"]["run"][:2] == pytest.approx((12.5e-9, 32.5e-9), abs=1e-12)
    # y rises after posedge 12 and falls after posedge 110; at fast it rises again after posedge 130
    assert corners["tt"]["run"][2:] == (2, 1) and corners["fast"]["run"][2:] == (3, 1)
    assert corners["tt"]["reset"] is None
    assert corners["fast"]["reset"] == (pytest.approx(9.5e-9, abs=1e-12), pytest.approx(9.5e-9, abs=1e-12), 1, 1)


def test_parameters_read(tmp_path):
    (tmp_path / "model_parameters.json").write_text(json.dumps({"VDD": 3.0, "LEAK1": 3.5e-5, "SEED": 1}))
    assert plots.read_parameters(tmp_path) == {"VDD": 3.0, "LEAK1": 3.5e-5, "SEED": 1}


@pytest.mark.parametrize("text", ['{"VDD": 3.0,', '{"LEAK1": 1e-5}', '{"VDD": "3.0"}', '[3.0]', '{"VDD": 0.3}'])
def test_garbled_parameters_fail(tmp_path, text):
    (tmp_path / "model_parameters.json").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_parameters(tmp_path)


def test_printed_figures(tmp_path):
    (tmp_path / "command.log").write_text(COMMAND_LOG)
    assert plots.read_printed(tmp_path, "sndr_db") == 83.79
    assert plots.read_printed(tmp_path, "snr_peak_db") == 85.36
    with pytest.raises(plots.PlotError):
        plots.read_printed(tmp_path, "offset_mv")
    (tmp_path / "command.log").write_text(COMMAND_LOG + "sndr_db = 80.00\n")
    with pytest.raises(plots.PlotError):
        plots.read_printed(tmp_path, "sndr_db")


def test_ideal_loop_rerun(tmp_path):
    # the ideal loop at VDD = 3.3 V: 84.4 dB at -6 dBFS (docs/failures.md, "Model")
    vvp = sim.compile_bench("sine", {"VDD": 3.3}, tmp_path)
    figures = plots.sweep(vvp, tmp_path, [-6])
    assert figures[-6]["sndr_db"] == pytest.approx(84.4, abs=0.3)
    with pytest.raises(plots.PlotError):
        plots.check_against_run({level: figures[-6] for level in plots.model_run.LEVELS_DBFS},
                                figures[-6]["sndr_db"] + 0.05, figures[-6]["snr_db"])


def test_missing_inputs_exit_before_drawing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.main(["--spec", str(tmp_path)])


def test_count_plot_smoke(tmp_path):
    windows = [{"corner": "tt", "window": 1, "count": 97, "error": 1.0, "running": [0.5] * 127 + [1.0]},
               {"corner": "slow", "window": 1, "count": 97, "error": 1.0, "running": None}]
    plots.draw_counts(windows, "smoke", tmp_path / "counts.png")
    assert (tmp_path / "counts.png").stat().st_size > 1000

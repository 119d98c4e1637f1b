import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import wire_report  # noqa: E402

LOW = {"name": "range_high", "figure": "vco.fmax_ghz", "min": 4.5}
HIGH = {"name": "jitter", "figure": "model.jitter_ps", "max": 5}
BOTH = {"name": "bandwidth", "figure": "model.bw_mhz", "min": 7, "max": 13}


def test_margin_sign_and_size():
    assert wire_report.margin(LOW, 5.0) == pytest.approx(0.5)
    assert wire_report.margin(LOW, 4.0) == pytest.approx(-0.5)
    assert wire_report.margin(HIGH, 3.0) == pytest.approx(2.0)
    assert wire_report.margin(BOTH, 12.0) == pytest.approx(1.0)
    assert wire_report.margin(BOTH, 7.5) == pytest.approx(0.5)


def test_worst_in_both_orders():
    for values in ([5.2, 4.8], [4.8, 5.2]):
        assert wire_report.worst(LOW, values) == 4.8
    for values in ([3.1, 3.9], [3.9, 3.1]):
        assert wire_report.worst(HIGH, values) == 3.9
    for values in ([12.5, 7.8], [7.8, 12.5]):
        assert wire_report.worst(BOTH, values) == 12.5


def test_worst_of_nothing_fails():
    with pytest.raises(wire_report.ReportError):
        wire_report.worst(LOW, [])


def test_place_drops_wscale():
    assert wire_report.place("ss temp=-40 wscale=2") == ("ss temp=-40", 2.0)
    assert wire_report.place("ff vdd=0.665 temp=125") == ("ff temp=125 vdd=0.665", 1.0)
    with pytest.raises(wire_report.ReportError):
        wire_report.place("hot wscale=2")


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_high,ss wscale=2,5.0,GHz,schematic\n"
                    "range_high,ss wscale=2,4.9,GHz,schematic\n")
    values, wscale = wire_report.read_values(path)
    assert values == {("range_high", "ss"): [5.0, 4.9]}
    assert wscale == 2.0


@pytest.mark.parametrize("text", ["row,where,value\nrange_high,ss,\n", "a,b\n1,2\n",
                                  "row,where,value\nrange_high,ss wscale=2,1\nrange_high,ss wscale=3,1\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(wire_report.ReportError):
        wire_report.read_values(path)


def test_run_name_and_wscale_agree(tmp_path):
    folder = tmp_path / "vco-ss-cold-w9" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value\nrange_high_ss_cold,ss temp=-40 wscale=9,4.6\n")
    run = wire_report.read_run(folder.parent)
    assert (run["bench"], run["where"], run["wscale"]) == ("vco", "ss temp=-40", 9.0)
    (folder / "values.csv").write_text("row,where,value\nrange_high_ss_cold,ss temp=-40 wscale=2,4.6\n")
    with pytest.raises(wire_report.ReportError):
        wire_report.read_run(folder.parent)


def test_extra_load_per_node():
    assert wire_report.extra_ff(2) == pytest.approx(0.15)
    assert wire_report.extra_ff(11) == pytest.approx(1.5)


def oscillator_run(folder, fmax):
    log = folder / "spec" / "vco" / "ss_wscale_2.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"fmax_ghz = {fmax}\nf_b7_v2_ghz = 4.9\noverlap_pct = 6.5\nspan_overlap_pct = 2.2\n")
    return {"bench": "vco", "where": "ss", "wscale": 2.0, "name": folder.name, "folder": folder}


def test_reach_needs_the_base_log(tmp_path):
    base = tmp_path / "base" / "values.csv"
    run = oscillator_run(tmp_path / "vco-ss", 5.01)
    with pytest.raises(wire_report.ReportError):
        wire_report.reach_points(base, [run])
    log = base.parent / "vco" / "ss" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("fmax_ghz = 5.03\nf_b7_v2_ghz = 4.93\noverlap_pct = 6.4\nspan_overlap_pct = 2.3\n")
    series = wire_report.reach_points(base, [run])["ss"]
    assert [(point[0], point[1], point[-1]) for point in series] == [(1.0, 5.03, "sign-off"), (2.0, 5.01, "vco-ss")]


LOOP_LOG = ("two_run_form = {form}\nband = 5\ncode = 3\nloop_kvco_ghz_per_v = 5.33\nloop_icp_ua = 38.5\nlock_v = 0.4157\n"
            "tap_v = 0.44\nrun_ns = {run_ns}\ntau_fit_ns = 73.9\ntau_model_ns = 73.2\ntail_ps = 3.2\nhold_ps = 1.2\n"
            "spe_ps = 1.2\nstep_error_pct = 5.7\nwall_s = {wall}\n")


def loop_run(folder, form, run_ns, wall):
    log = folder / "spec" / "loop" / "tt_wscale_2.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(LOOP_LOG.format(form=form, run_ns=run_ns, wall=wall))
    return {"bench": "loop", "where": "tt", "wscale": 2.0, "name": folder.name, "folder": folder}


def test_loop_table_names_each_form(tmp_path):
    base = tmp_path / "base" / "values.csv"
    run = loop_run(tmp_path / "loop-tt", 0, 492, 4200)
    with pytest.raises(wire_report.ReportError):
        wire_report.loop_table(base, [run])
    log = base.parent / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(LOOP_LOG.format(form=1, run_ns=1064, wall=600))
    lines = wire_report.loop_table(base, [run])
    assert lines[0] == "| | tt, wscale 1, two-run form | tt, wscale 2, transistors |"
    assert "| run after release, ns | 1064 | 492 |" in lines
    assert "| bench wall time, min | 10.0 | 70.0 |" in lines


@pytest.mark.parametrize("text", ["band = 5\n", "two_run_form = 2\n", "two_run_form = 0\ntwo_run_form = 1\n"])
def test_garbled_loop_form_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(wire_report.ReportError):
        wire_report.loop_form_name(log)

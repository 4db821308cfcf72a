import csv
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "doc"
sys.path.insert(0, str(DOCS))


def _load(name):
    spec = importlib.util.spec_from_file_location(name, DOCS / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


plots = _load("plots")
table = _load("datasheet_table")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CELLS = ["rsb_input", "rsb_mux", "rsb_core", "rsb_ota", "rsb_bias", "rsb_ctrl"]


def cells_spice(extracted=("rsb_core",), cells=CELLS):
    out = ["* The cells of bench x"]
    for c in cells:
        out.append(f"* {c}, extracted by Magic" if c in extracted else f"* {c}")
        out += [f".subckt {c} a b", f".ends {c}"]
    return "\n".join(out) + "\n"


def make_run(tmp_path, bw=None, model=False, pm_missing=False):
    """A run folder with the rows the generators need; bw: code-3 bandwidth per corner."""
    run = tmp_path / "signoff" / "rsb"
    bw = bw or {"tt": 566.0, "ss_cold": 530.0, "ss_hot": 491.7, "ff_cold": 608.0, "ff_hot": 537.0}
    rows = []
    for c in CORNERS:
        rows.append(["bandwidth_code3", c, bw[c], "MHz"])
        rows.append(["bandwidth_code3_stretch", c, bw[c], "MHz"])
        rows.append(["thd_10mhz_single_line", c, -42.0 - CORNERS.index(c), "dBc"])
        rows.append(["ringing_10nh", c, 0.001 * (1 + CORNERS.index(c)), "%"])
        rows.append(["loop_phase_margin", c, 80.0 + CORNERS.index(c), "deg"])
        rows.append(["crosstalk_100mhz", c, -130.0, "dB"])
        rows.append(["rail_change_settling", c, 2.0 + CORNERS.index(c), "mV"])
        for s in (1, 2, 3):
            rows.append(["cmrr_10mhz", f"{c} sample {s}", 50.0 + s + CORNERS.index(c), "dB"])
    rows.append(["supply_power", "tt", 1.2, "mW"])
    rows.append(["thd_10mhz_ff_hot_low_supply", "ff_hot vdd=1.08", -42.9, "dBc"])
    if model:
        rows += [["model_bandwidth", c, 3.0 + CORNERS.index(c), "%"] for c in CORNERS]
    (run / "spec").mkdir(parents=True)
    with open(run / "spec" / "values.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for r in rows:
            w.writerow(r + ["schematic"])

    def folder(bench, where, files=()):
        d = run / "spec" / bench / plots.point_folder(where)
        d.mkdir(parents=True, exist_ok=True)
        (d / "cells.spice").write_text(cells_spice())
        for name, text in files:
            (d / name).write_text(text)
        return d

    for c in CORNERS:
        folder("ac", c)
        folder("thd", c)
        folder("lstep", c)
        log = "" if (pm_missing and c == "ss_hot") else f"pm_deg = {80.0 + CORNERS.index(c)}\n"
        folder("loop", c, [("run.log", f"noise line\n{log}ugf_mhz = 2.5\ngm_db = 30\n")])
        folder("xtalk", c, [("run.log", "xtalk_10mhz_db = -150\nxtalk_100mhz_db = -130\n")])
        folder("railsw", c, [("post.log", f"err_mv = {2.0 + CORNERS.index(c)}\nsettle_ns = 500\npeak_err_mv = 70\n")])
        for s in (1, 2, 3):
            folder("cmrr", f"{c} sample {s}", [("post.log", f"cmrr_db = {50.0 + s}\noffset_mv = {s - 2.0}\n")])
        if model:
            folder("model", c, [("command.log", "model_bw_mhz = 500\ntr_bw_mhz = 520\n"), ("model_ac.txt", "f_hz tr_db model_db\n" + "".join(
                f"{f:.6e} {6.0 - i * 0.1:.4f} {6.0 - i * 0.11:.4f}\n" for i, f in enumerate(1e6 * 1.5 ** k for k in range(20))
            ))])
    folder("thd", "ff_hot vdd=1.08")
    folder("power", "tt", [("post.log", "power_mw = 1.2\npd_current_ua = 0.02\n")])
    items = [
        {"name": "bandwidth_code3", "status": "pass", "text": ""},
        {"name": "model_bandwidth", "status": "pass" if model else "fail", "text": ""},
    ]
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    core = tmp_path / "signoff" / "rsb_core"
    (core / "spec").mkdir(parents=True)
    with open(core / "spec" / "values.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for c in CORNERS:
            w.writerow(["core_bandwidth_code3", c, 600.0, "MHz", "layout"])
            d = core / "spec" / "core" / c
            d.mkdir(parents=True)
            (d / "cells.spice").write_text(cells_spice(cells=["rsb_core"]))
    (core / "report.json").write_text(json.dumps({
        "verdict": "PASS",
        "figures": {"rsb_core.area_um2": 2855.0, "rsb_core.wiring_fF": 414.0},
        "checks": {
            "drc": {"status": "pass", "items": [{"text": "no violation"}], "notes": ["antenna rules are not run"]},
            "lvs": {"status": "pass", "items": [{"text": "76 devices and 15 ports match"}], "notes": []},
        },
    }))
    readme = tmp_path / "README.md"
    readme.write_text("the bias and\n  OTA devices: about 30,000 um2 with spacing, i.e. about 0.03 mm2.\n")
    return run, core, readme


def sheet(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# head\n\n" + "\n".join(table.MARKERS["table"]) + "\n\nmiddle\n\n"
                    + "\n".join(table.MARKERS["plots"]) + "\n\n# tail\n")
    return path


def row_line(text, title):
    lines = [x for x in text.splitlines() if x.startswith(f"| {title} |")]
    assert len(lines) == 1, title
    return [c.strip() for c in lines[0].strip("|").split("|")]


def test_table_values_status_and_source(tmp_path):
    run, core, readme = make_run(tmp_path)
    path = sheet(tmp_path)
    rc = table.main([str(run), "--label", "CI run of abc1234", "--datasheet", str(path), "--readme", str(readme)])
    assert rc == 0
    text = path.read_text()
    assert text.startswith("# head\n") and text.rstrip().endswith("# tail") and "middle" in text
    bw = row_line(text, table.TITLES["bandwidth_code3"])
    # limit, min, typ, max, unit, worst at, status, source
    assert bw[1:] == [">= 350", "491.7", "566.0", "608.0", "MHz", "ss_hot", "met", "extracted core, other blocks schematic"]
    st = row_line(text, table.TITLES["bandwidth_code3_stretch"])
    assert st[7] == "**missed** at ss_hot (1 of 5; stretch, gates nothing)"
    cm = row_line(text, table.TITLES["cmrr_10mhz"])
    assert cm[2] == "51.00" and cm[3] == "52.00 (median)" and cm[6] == "tt sample 1"
    assert row_line(text, table.TITLES["model_bandwidth"])[7] == "not in this run"
    assert row_line(text, table.TITLES["logic_setup_slack"])[8] == "OpenROAD flow"
    low = row_line(text, table.TITLES["thd_10mhz_ff_hot_low_supply"] + " (project row)")
    assert low[2:5] == ["-42.90", "-", "-42.90"] and low[6] == "ff_hot vdd=1.08"
    # offset sigma over samples -1, 0, +1 mV (divisor N): sqrt(2/3)
    off = row_line(text, "untrimmed output offset, sigma (3 samples a corner)")
    assert off[1] == "0.8165"
    rail = row_line(text, "rail change: largest difference from 1 us on")
    assert rail[1:3] == ["2.000", "3.000"] and rail[6] == "mV"
    assert "area 2855 um2" in text and "about 30,000 um2" in text
    assert "CI run of abc1234" in text and "![gain over frequency](gain_frequency.png)" in text
    assert "lowest 491.7 MHz at ss_hot" in text
    assert "model_transistors.png): not in this run" in text


def test_table_worst_either_order():
    row = {"name": "r", "min": 1.0, "max": 3.0}
    assert table.worst_of(row, [("a", 1.2, ""), ("b", 2.5, "")])[0] == "a"
    assert table.worst_of(row, [("a", 2.5, ""), ("b", 1.2, "")])[0] == "b"
    assert table.worst_of({"name": "r", "min": 0}, [("a", 5.0, ""), ("b", 4.0, "")])[0] == "b"
    assert table.worst_of({"name": "r", "max": 0}, [("a", -5.0, ""), ("b", -4.0, "")])[0] == "b"


def test_table_model_row_when_present(tmp_path):
    run, core, readme = make_run(tmp_path, model=True)
    blocks = table.generate(run, "CI run of x", core, readme)
    line = row_line(blocks["table"], table.TITLES["model_bandwidth"])
    assert line[2:5] == ["3.000", "3.000", "7.000"] and line[7] == "met"
    assert line[8] == "model (transistors: extracted core, other blocks schematic)"
    assert "![model against transistors](model_transistors.png)" in blocks["plots"]
    assert row_line(blocks["table"], "model / transistors: bw_mhz")[1] == "500.0 / 520.0"


def test_table_fails_on_missing_markers_and_leaves_the_sheet(tmp_path):
    run, core, readme = make_run(tmp_path)
    path = tmp_path / "datasheet.md"
    path.write_text("# no markers\n")
    rc = table.main([str(run), "--label", "x", "--datasheet", str(path), "--readme", str(readme)])
    assert rc != 0 and path.read_text() == "# no markers\n"


def test_table_fails_on_garbled_values(tmp_path):
    run, core, readme = make_run(tmp_path)
    p = run / "spec" / "values.csv"
    p.write_text(p.read_text().replace("491.7", "491.x"))
    with pytest.raises(plots.PlotError, match="not a number"):
        table.generate(run, "x", core, readme)


def test_table_fails_when_report_disagrees(tmp_path):
    run, core, readme = make_run(tmp_path, bw={c: 300.0 for c in CORNERS})
    with pytest.raises(plots.PlotError, match="report.json says pass"):
        table.generate(run, "x", core, readme)


def test_table_fails_on_a_missing_loop_figure(tmp_path):
    run, core, readme = make_run(tmp_path, pm_missing=True)
    with pytest.raises(plots.PlotError, match="no line for pm_deg"):
        table.generate(run, "x", core, readme)


def test_netlist_kind(tmp_path):
    (tmp_path / "cells.spice").write_text(cells_spice(extracted=()))
    assert plots.netlist_kind(tmp_path, CELLS) == "schematic"
    (tmp_path / "cells.spice").write_text(cells_spice())
    assert plots.netlist_kind(tmp_path, CELLS) == "extracted core, other blocks schematic"
    (tmp_path / "cells.spice").write_text(cells_spice(cells=CELLS[:3]))
    with pytest.raises(plots.PlotError, match="no subcircuit for rsb_ota"):
        plots.netlist_kind(tmp_path, CELLS)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.netlist_kind(tmp_path, CELLS)


def test_model_plot_only_when_asked(tmp_path):
    run, _, _ = make_run(tmp_path)
    out = tmp_path / "png"
    # the model plot alone, because this synthetic run lacks the other plots' waveforms
    ctx = plots.context(run, "CI run of x")
    with pytest.raises(plots.PlotError, match="no model bench"):
        plots.plot_model(run, ctx, tmp_path / "m.png")
    run2, _, _ = make_run(tmp_path / "b", model=True)
    ctx = plots.context(run2, "CI run of x")
    out.mkdir()
    size = plots.plot_model(run2, ctx, out / "m.png")
    assert 0 < size < plots.MAX_PNG_BYTES
    (run2 / "spec" / "model" / "ff_hot" / "model_ac.txt").write_text("f_hz tr_db model_db\n1e6 6.0 nan\n")
    with pytest.raises(plots.PlotError, match="three finite numbers"):
        plots.plot_model(run2, ctx, out / "m.png")


def test_bandwidth_plot_and_missing_corner(tmp_path):
    run, _, _ = make_run(tmp_path)
    ctx = plots.context(run, "CI run of x")
    assert 0 < plots.plot_bandwidth(run, ctx, tmp_path / "bw.png") < plots.MAX_PNG_BYTES
    del ctx["values"]["bandwidth_code3"][2]
    with pytest.raises(plots.PlotError, match="no value at ss_hot"):
        plots.plot_bandwidth(run, ctx, tmp_path / "bw.png")


def test_plots_main_fails_without_run(tmp_path):
    assert plots.main([str(tmp_path / "none"), "--label", "x", "--out", str(tmp_path)]) != 0

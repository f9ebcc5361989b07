"""tools/plot_datasheet.py on small made-up run folders: the plots are written, a run's corner,
temperature, sample and netlist are read from its folder, and a garbled or incomplete run fails."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import plot_datasheet as pd  # noqa: E402

IDEAL = (np.arange(15) + 0.5) * 4.0


def run_folder(root, bench, where, lines, extracted=True):
    d = root / "spec" / bench / where
    d.mkdir(parents=True)
    (d / "command.log").write_text("\n".join(lines) + "\n")
    head = "* The cells of bench x\n" + ("* tf_slice3, extracted by Magic\n" if extracted else "")
    (d / "cells.spice").write_text(head + "* tf_bias\n.subckt tf_bias A B\n.ends\n")
    return d


def trim_lines(shift):
    out = ["dnl_lsb = 0.1"]
    for k in range(15):
        out += [f"th_raw_ua_{k} = {IDEAL[k] + shift * (k % 3 - 1):.4f}",
                f"th_ua_{k} = {IDEAL[k] + 0.3:.4f}", f"code_{k} = 3"]
    return out


def delay_lines():
    out = ["t_dec_ns = 6.0"]
    for k in range(15):
        for d in ("up", "dn"):
            out += [f"t_{d}_{k} = 4.0", f"t0_{d}_{k} = 2.5", f"q_{d}_{k} = 3.0"]
            if k in (0, 7, 14):
                out.append(f"far_{d}_{k} = 5.0")
    return out


def test_where_and_netlist_are_read_from_the_folder(tmp_path):
    d = run_folder(tmp_path, "delay", "ss_cold_temp_-10.0", delay_lines(), extracted=False)
    r = pd.Run("delay", str(d))
    assert (r.corner, r.temp, r.sample) == ("ss_cold", -10.0, None)
    assert r.netlist == "schematic"
    d = run_folder(tmp_path, "trim", "ff_hot_sample_3", trim_lines(1.0))
    r = pd.Run("trim", str(d))
    assert (r.corner, r.temp, r.sample) == ("ff_hot", None, 3)
    assert r.netlist == "schematic with tf_slice3 (slices 12 to 14) extracted"


def test_plots_written_and_model_left_out(tmp_path, capsys):
    runs = tmp_path / "runs"
    run_folder(runs, "trim", "tt_sample_1", trim_lines(1.0))
    run_folder(runs, "trim", "tt_sample_2", trim_lines(-0.5))
    run_folder(runs, "trim", "ss_cold_sample_1", trim_lines(0.7))
    run_folder(runs, "delay", "tt_temp_27.0", delay_lines())
    out = tmp_path / "doc"
    pd.main(["--run", "test run", "--from", str(runs), "--out", str(out)])
    for name in ("transfer-trim.png", "linearity-trim.png", "delay-overdrive.png"):
        assert (out / name).stat().st_size > 2000
    text = capsys.readouterr().out
    assert "(d) left out" in text and "(e) left out" in text


def test_missing_figure_fails(tmp_path):
    runs = tmp_path / "runs"
    lines = [ln for ln in trim_lines(1.0) if not ln.startswith("th_ua_7 ")]
    run_folder(runs, "trim", "tt_sample_1", lines)
    with pytest.raises(SystemExit, match="no figure th_ua_7"):
        pd.main(["--run", "x", "--from", str(runs), "--out", str(tmp_path / "doc")])


def test_garbled_log_fails(tmp_path):
    runs = tmp_path / "runs"
    run_folder(runs, "delay", "tt_temp_27.0", delay_lines() + ["q_up_3 = fast"])
    with pytest.raises(SystemExit, match="garbled"):
        pd.main(["--run", "x", "--from", str(runs), "--out", str(tmp_path / "doc")])


def test_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no spec/ folder"):
        pd.main(["--run", "x", "--from", str(tmp_path), "--out", str(tmp_path / "doc")])


def test_model_spectrum_from_its_code_record(tmp_path, capsys):
    # an ideal quantiser of the model bench's sine: 4096 codes, the tone in bin 409
    n = np.arange(4096)
    x = 30 + 30 * np.sin(2 * np.pi * 409 * n / 4096)
    codes = (x[:, None] > IDEAL[None, :]).sum(axis=1)
    runs = tmp_path / "runs"
    d = run_folder(runs, "model", "tt_sample_1", ["agree_lsb = 0.05", "sndr_db = 25.1"])
    (d / "codes_409.txt").write_text("\n".join(str(c) for c in codes) + "\n")
    out = tmp_path / "doc"
    try:
        import tfmeas.spectrum  # noqa: F401
        have = True
    except ImportError:
        have = False
    pd.main(["--run", "x", "--from", str(runs), "--out", str(out)])
    text = capsys.readouterr().out
    if have:
        assert (out / "spectrum-model.png").stat().st_size > 2000
    else:
        assert "(d) left out: tfmeas.spectrum is not in this tree" in text
    # a record with the tone in another bin is refused, not plotted
    if have:
        (d / "codes_409.txt").write_text("\n".join(str(c) for c in n % 7) + "\n")
        with pytest.raises(SystemExit, match="not the signal's"):
            pd.main(["--run", "x", "--from", str(runs), "--out", str(out)])

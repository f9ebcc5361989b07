"""The logic's command benches fail, with no figure, when what they need is missing.

benches/logic.py (cocotb bench) without its parameter file, without iverilog on PATH and without
cocotb; benches/reset.sh without the synthesised netlist. Each case stops before any simulation.
(The benches' passing runs are the sign-off's rows logic_bench and logic_reset.)
"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def copy_tree(tmp_path, drop=()):
    """A copy of what the two benches read, less the files in drop (paths from the root)."""
    for d in ("rtl", "benches/logic_tb", "tests/cases"):
        shutil.copytree(os.path.join(ROOT, d), tmp_path / d)
    for f in ("benches/logic.py", "benches/reset.sh", "benches/tb_reset.sv"):
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, f), tmp_path / f)
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / "build" / "logic" / "tf_logic.v").write_text("module tf_logic; endmodule\n")
    for f in drop:
        os.remove(tmp_path / f)
    return tmp_path


def run(cmd, env=None):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    e.update(env or {})
    return subprocess.run(cmd, capture_output=True, text=True, env=e, timeout=120)


def no_figures(r):
    return "failures =" not in r.stdout and "unknown_outputs =" not in r.stdout


def test_logic_bench_missing_parameter_file(tmp_path):
    root = copy_tree(tmp_path, drop=["tests/cases/tf_model_logic_bench.txt"])
    r = run([sys.executable, str(root / "benches/logic.py")])
    assert r.returncode == 1 and no_figures(r)
    assert "missing file" in r.stderr and "tf_model_logic_bench.txt" in r.stderr


def test_logic_bench_missing_model(tmp_path):
    root = copy_tree(tmp_path, drop=["rtl/model/tf_model.sv"])
    r = run([sys.executable, str(root / "benches/logic.py")])
    assert r.returncode == 1 and no_figures(r)
    assert "tf_model.sv" in r.stderr


def test_logic_bench_without_iverilog(tmp_path):
    root = copy_tree(tmp_path)
    # a PATH that holds the Python interpreter alone
    bindir = tmp_path / "bin"
    bindir.mkdir()
    os.symlink(sys.executable, bindir / "python3")
    r = run([str(bindir / "python3"), str(root / "benches/logic.py")], env={"PATH": str(bindir)})
    assert r.returncode == 1 and no_figures(r)
    assert "iverilog is not on PATH" in r.stderr


def test_logic_bench_without_cocotb(tmp_path):
    root = copy_tree(tmp_path)
    # the bench as a script, with the import of cocotb made to fail
    code = ("import runpy, sys; sys.modules['cocotb'] = None; "
            f"sys.argv = [{str(root / 'benches/logic.py')!r}]; "
            f"runpy.run_path(sys.argv[0], run_name='__main__')")
    r = run([sys.executable, "-c", code])
    assert r.returncode == 1 and no_figures(r)
    assert "cocotb is not installed" in r.stderr


def test_reset_bench_missing_netlist(tmp_path):
    root = copy_tree(tmp_path, drop=["build/logic/tf_logic.v"])
    r = run(["bash", str(root / "benches/reset.sh")], env={"SIGNOFF_DIR": str(tmp_path / "run")})
    assert r.returncode != 0 and no_figures(r)
    assert "missing" in r.stderr and "tf_logic.v" in r.stderr

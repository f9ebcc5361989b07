"""tf_model (rtl/model/tf_model.sv) in Icarus: the decision law against its closed forms, the
trim line, recovery, noise, and parameter files that must fail.

Each test writes a parameter file and a stimulus (tests/model/tb_tf_model_events.sv plays it)
and reads the times at which V changes. Times are kept to the model's 1 ps.
"""

import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL = os.path.join(ROOT, "rtl", "model", "tf_model.sv")
TB = os.path.join(ROOT, "tests", "model", "tb_tf_model_events.sv")

# distinct law parameters in each direction, so that a swap of up and down shows
T0_UP, Q_UP, T0_DN, Q_DN = 3.0, 2.0, 4.0, 3.0
S_UA = 1.0                           # trim step: T_k(4) = tu - 0.5 exactly
PS = 1e-3                            # ns


def tu(k):
    return (k + 0.5) * 4.0 + 0.5     # T_k(4) = (k + 0.5) * 4 uA, exact in binary


def th(k, c=4):
    return tu(k) - (c - 3.5) * S_UA


def params(noise=0.0, trec=(0.0, 0.0), slices=None, head=None):
    lines = head if head is not None else ["tatflash_model 1", "lsb_ua 4.0", f"noise_ua {noise}"]
    for k in range(15) if slices is None else slices:
        lines.append(f"slice {k} {tu(k)} {S_UA} {T0_UP} {Q_UP} {T0_DN} {Q_DN} "
                     f"{trec[0]} {trec[1]}")
    return "\n".join(lines) + "\n"


def word(codes):
    """T[44:0] as hex, slice k's code on bits 3k+2..3k; codes: one for all or 15."""
    if isinstance(codes, int):
        codes = [codes] * 15
    w = 0
    for k, c in enumerate(codes):
        w |= c << (3 * k)
    return f"{w:012x}"


@pytest.fixture(scope="session")
def vvp_file(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    out = str(tmp_path_factory.mktemp("tf_model") / "tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", out, MODEL, TB],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stdout + r.stderr
    return out


def run(vvp_file, tmp_path, ptext, events, stop=100.0, extra=(), params_arg=True):
    """Returns (return code, output, [(t_ns, V as int)])."""
    pfile, sfile = tmp_path / "p.txt", tmp_path / "stim.txt"
    if ptext is not None:
        pfile.write_text(ptext)
    sfile.write_text("".join(f"{t:.6f} {i:.9f} {word(c)}\n" for t, i, c in events))
    args = ["vvp", "-N", vvp_file, f"+stim={sfile}", f"+stop_ns={stop}"] + list(extra)
    if params_arg:
        args.append(f"+tf_model_params={pfile}")
    r = subprocess.run(args, capture_output=True, text=True, timeout=120)
    changes = []
    for line in r.stdout.splitlines():
        f = line.split()
        if f and f[0] == "V":
            changes.append((int(f[1]) * PS, int(f[2], 2) if "x" not in f[2] else None))
    return r.returncode, r.stdout + r.stderr, changes


def edges(changes, k):
    """Times (ns) at which V[k] changes, with the new value: [(t, bit)]."""
    out, last = [], None
    for t, v in changes:
        b = (v >> k) & 1
        if last is not None and b != last:
            out.append((t, b))
        last = b
    return out


def ok(vvp_file, tmp_path, ptext, events, stop=100.0, extra=()):
    rc, out, changes = run(vvp_file, tmp_path, ptext, events, stop, extra)
    assert rc == 0 and "END" in out, out
    return changes


@pytest.mark.parametrize("od", [0.8, 2.0, 8.0])
def test_step_up_and_down_against_t0_plus_q_over_i(vvp_file, tmp_path, od):
    k = 7
    ev = [(0.0, th(k) - 2.0, 4), (10.0, th(k) + od, 4), (60.0, th(k) + 2.0, 4),
          (110.0, th(k) - od, 4)]
    e = edges(ok(vvp_file, tmp_path, params(), ev, stop=60.0), k)
    assert [b for _, b in e] == [1, 0]
    assert e[0][0] == pytest.approx(10.0 + T0_UP + Q_UP / od, abs=1.5 * PS)
    assert e[1][0] == pytest.approx(110.0 + T0_DN + Q_DN / od, abs=1.5 * PS)


@pytest.mark.parametrize("slope,up", [(0.5, True), (2.0, True), (0.5, False), (2.0, False)])
def test_ramp_against_t0_plus_sqrt_2q_over_s(vvp_file, tmp_path, slope, up):
    # IIN ramps through T_7 from 4 uA away in steps of 1 ps, crossing at t_c = 20 ns
    k, dt, t_c = 7, 0.001, 20.0
    sign = 1.0 if up else -1.0
    start = 20.0 - 4.0 / slope
    ev = [(0.0, th(k) - sign * 4.0, 4)]
    n = int(round((t_c - start) / dt)) + int(round(12.0 / dt))
    for i in range(1, n + 1):
        t = start + i * dt
        ev.append((t, th(k) + sign * slope * (t - t_c), 4))
    e = edges(ok(vvp_file, tmp_path, params(), ev, stop=20.0), k)
    assert len(e) == 1 and e[0][1] == (1 if up else 0)
    t0, q = (T0_UP, Q_UP) if up else (T0_DN, Q_DN)
    # the staircase lags the ramp by half a step: about 0.5 ps
    assert e[0][0] == pytest.approx(t_c + t0 + math.sqrt(2 * q / slope), abs=5 * PS)
    # and is nowhere near the step law at the final overdrive, or sqrt(q/S)
    assert abs(e[0][0] - (t_c + t0 + math.sqrt(q / slope))) > 0.3


def test_zero_overdrive_decides_nothing_and_then_a_finite_delay(vvp_file, tmp_path):
    k = 3
    # below -> exactly at the threshold (I_od = 0) for 100 ns -> 2 uA above
    ev = [(0.0, th(k) - 2.0, 4), (10.0, th(k), 4), (110.0, th(k) + 2.0, 4),
          # above -> exactly at it -> 2 uA below
          (200.0, th(k), 4), (300.0, th(k) - 2.0, 4),
          # a staircase ramp that sits exactly on the threshold at one step
          (400.0, th(k) - 1.0, 4), (401.0, th(k) - 0.5, 4), (402.0, th(k), 4),
          (403.0, th(k) + 0.5, 4), (404.0, th(k) + 1.0, 4)]
    e = edges(ok(vvp_file, tmp_path, params(), ev, stop=50.0), k)
    assert [b for _, b in e] == [1, 0, 1]
    assert e[0][0] == pytest.approx(110.0 + T0_UP + Q_UP / 2.0, abs=1.5 * PS)
    assert e[1][0] == pytest.approx(300.0 + T0_DN + Q_DN / 2.0, abs=1.5 * PS)
    # from 403 ns: 0.5 uA for 1 ns (0.5 uA ns), then 1 uA: q = 2 reached at 404 + 1.5 ns
    assert e[2][0] == pytest.approx(405.5 + T0_UP, abs=1.5 * PS)


def test_sign_change_before_q_drops_the_decision(vvp_file, tmp_path):
    k = 5
    ev = [(0.0, th(k) - 2.0, 4),
          (10.0, th(k) + 2.0, 4), (10.9, th(k) - 2.0, 4),      # Q = 1.8 < 2: dropped
          (50.0, th(k) + 2.0, 4), (51.5, th(k) - 2.0, 4)]      # Q = 2 at 51 ns: decided
    e = edges(ok(vvp_file, tmp_path, params(), ev), k)
    assert [b for _, b in e] == [1, 0]
    assert e[0][0] == pytest.approx(51.0 + T0_UP, abs=1.5 * PS)
    # the opposite decision counts from 51.5 ns
    assert e[1][0] == pytest.approx(51.5 + Q_DN / 2.0 + T0_DN, abs=1.5 * PS)


@pytest.mark.parametrize("code", range(8))
def test_threshold_line_and_trim_sign(vvp_file, tmp_path, code):
    # T_k(c) = tu - (c - 3.5) s: a higher code lowers the threshold
    k = 9
    codes = [4] * 15
    codes[k] = code
    t_c = tu(k) - (code - 3.5) * S_UA
    ev = [(0.0, t_c - 0.05, codes), (100.0, t_c + 0.05, codes)]
    e = edges(ok(vvp_file, tmp_path, params(), ev, stop=100.0), k)
    assert e == [(pytest.approx(100.0 + T0_UP + Q_UP / 0.05, abs=1.5 * PS), 1)]


def test_trim_code_change_moves_the_threshold(vvp_file, tmp_path):
    # IIN still, 3 uA under T_k(0); the code steps 0 -> 7: the threshold falls by 7 s, to 4 uA
    # under IIN (I_od = +4 uA)
    k = 2
    lo, hi = [4] * 15, [4] * 15
    lo[k], hi[k] = 0, 7
    ev = [(0.0, th(k, 0) - 3.0, lo), (20.0, th(k, 0) - 3.0, hi)]
    e = edges(ok(vvp_file, tmp_path, params(), ev), k)
    assert e == [(pytest.approx(20.0 + T0_UP + Q_UP / 4.0, abs=1.5 * PS), 1)]


def test_start_value_without_delay(vvp_file, tmp_path):
    changes = ok(vvp_file, tmp_path, params(), [(0.0, 23.0, 4)], stop=30.0)
    # thresholds 2, 6, ..., 22 below 23 uA: slices 0..5 read 1 at time 0
    assert changes[0] == (0.0, 0b111111)
    assert len(changes) == 1


def test_recovery_after_far_excursions(vvp_file, tmp_path):
    k, tru, trd = 7, 1.5, 2.5
    e_far_up, e_far_dn = th(k), 60.0 - th(k)
    ev = [(0.0, 0.0, 4), (20.0, th(k) + 2.0, 4),                        # far up: full trec_up
          (100.0, 60.0, 4), (120.0, th(k) - 2.0, 4),                    # far down: full trec_dn
          (200.0, th(k) - 2.0 - (e_far_up - 2.0) / 2, 4), (220.0, th(k) + 2.0, 4),  # half way
          (300.0, th(k) - 2.0, 4), (320.0, th(k) + 2.0, 4)]             # near: none
    e = edges(ok(vvp_file, tmp_path, params(trec=(tru, trd)), ev, stop=40.0), k)
    assert [b for _, b in e] == [1, 0, 1, 0, 1]
    base_up, base_dn = T0_UP + Q_UP / 2.0, T0_DN + Q_DN / 2.0
    assert e[0][0] == pytest.approx(20.0 + base_up + tru, abs=1.5 * PS)
    assert e[1][0] == pytest.approx(120.0 + base_dn + trd, abs=1.5 * PS)
    assert e[2][0] == pytest.approx(220.0 + base_up + tru / 2, abs=1.5 * PS)
    assert e[4][0] == pytest.approx(320.0 + base_up, abs=1.5 * PS)
    assert e_far_up == e_far_dn == 30.0     # slice 7 at code 4: both far steps start 30 uA away


def test_noise_is_seeded(vvp_file, tmp_path):
    # IIN 0.1 uA above slice 4's threshold, noise 2 uA rms: the output flickers; the same seed
    # gives the same record, another seed another; without noise it decides once
    k = 4
    ev = [(0.0, th(k) - 2.0, 4), (10.0, th(k) + 0.1, 4)]
    a = edges(ok(vvp_file, tmp_path, params(noise=2.0), ev, stop=400.0,
                 extra=["+tf_model_seed=7"]), k)
    b = edges(ok(vvp_file, tmp_path, params(noise=2.0), ev, stop=400.0,
                 extra=["+tf_model_seed=7"]), k)
    c = edges(ok(vvp_file, tmp_path, params(noise=2.0), ev, stop=400.0,
                 extra=["+tf_model_seed=8"]), k)
    quiet = edges(ok(vvp_file, tmp_path, params(noise=0.0), ev, stop=400.0), k)
    assert len(a) > 4 and a == b and a != c
    assert quiet == [(pytest.approx(10.0 + T0_UP + Q_UP / 0.1, abs=1.5 * PS), 1)]


def test_noise_rms(vvp_file, tmp_path):
    # q = 0 and t0 = 0: V follows the sign of I_od at every draw. IIN 1 uA above the threshold,
    # noise 1 uA rms: V reads 0 for P(n < -1 uA) = 15.9 % of the time (2.3 % at 0.5 uA rms,
    # 30.9 % at 2 uA), over 20 000 draws
    k = 6
    head = ["tatflash_model 1", "lsb_ua 4.0", "noise_ua 1.0"]
    text = "\n".join(head + [f"slice {j} {tu(j)} {S_UA} 0 0 0 0 0 0" for j in range(15)]) + "\n"
    ev = [(0.0, th(k) + 1.0, 4)]
    changes = ok(vvp_file, tmp_path, text, ev, stop=20000.0)
    low, last_t, last_b = 0.0, 0.0, (changes[0][1] >> k) & 1
    for t, v in changes[1:] + [(20000.0, 0)]:
        if last_b == 0:
            low += t - last_t
        last_t, last_b = t, (v >> k) & 1
    assert low / 20000.0 == pytest.approx(0.159, abs=0.012)


def test_comments_and_blank_lines_are_read(vvp_file, tmp_path):
    text = "# a comment\n\n" + params().replace("lsb_ua 4.0", "lsb_ua 4.0   # uA")
    ok(vvp_file, tmp_path, text, [(0.0, 0.0, 4)], stop=1.0)


GOOD = params().splitlines()


def edit(i, new):
    lines = list(GOOD)
    if new is None:
        del lines[i]
    else:
        lines[i] = new
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text,msg", [
    (edit(0, "tatflash_model 2"), "tatflash_model 1"),
    ("lsb_ua 4.0\n" + params(), "tatflash_model 1"),
    (edit(1, None), "lsb_ua missing"),
    (edit(2, None), "noise_ua missing"),
    (edit(1, "lsb_ua 0"), "positive"),
    (edit(2, "noise_ua -0.1"), "negative"),
    (edit(2, "noise_ua nan"), "not a number"),
    (params() + "lsb_ua 4.0\n", "twice"),
    (edit(3, "slice 0 2.5 1.0 3.0 2.0 4.0 3.0 0.0 1.0x"), "not a number"),
    (edit(3, "slice 0 2.5 1.0 3.0 2.0 4.0 3.0 0.0"), "10 fields"),
    (edit(3, "slice 0 2.5 1.0 3.0 2.0 4.0 3.0 0.0 0.0 7"), "10 fields"),
    (edit(3, "slice 0 2.5 0.0 3.0 2.0 4.0 3.0 0.0 0.0"), "s_ua must be positive"),
    (edit(3, "slice 0 2.5 1.0 3.0 -2.0 4.0 3.0 0.0 0.0"), "q must not be negative"),
    (edit(3, "slice 0 2.5 1.0 -3.0 2.0 4.0 3.0 0.0 0.0"), "t0 must not be negative"),
    (edit(3, "slice x 2.5 1.0 3.0 2.0 4.0 3.0 0.0 0.0"), "slice number"),
    (edit(4, None), "slice 2 where slice 1 was due"),
    (edit(17, None), "slice 14 missing"),
    (edit(5, "slcie 2 10.5 1.0 3.0 2.0 4.0 3.0 0.0 0.0"), "unknown entry"),
    ("", "holds no"),
])
def test_bad_parameter_file_fails(vvp_file, tmp_path, text, msg):
    rc, out, _ = run(vvp_file, tmp_path, text, [(0.0, 0.0, 4)], stop=1.0)
    assert rc != 0 and "tf_model" in out and msg in out, out
    assert "END" not in out


def test_missing_plusarg_or_file_fails(vvp_file, tmp_path):
    rc, out, _ = run(vvp_file, tmp_path, None, [(0.0, 0.0, 4)], stop=1.0, params_arg=False)
    assert rc != 0 and "+tf_model_params" in out and "END" not in out
    rc, out, _ = run(vvp_file, tmp_path, None, [(0.0, 0.0, 4)], stop=1.0)
    assert rc != 0 and "cannot be opened" in out and "END" not in out

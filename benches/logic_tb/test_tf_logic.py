"""cocotb tests of tf_logic around the model (top level benches/logic_tb/tb_logic.sv).

Run by benches/logic.py, which builds the top level in Icarus and gives the model its parameter
file (tests/cases/tf_model_logic_bench.txt) through +tf_model_params and this module its path
through TF_MODEL_PARAMS, and where to write the tally through LOGIC_TALLY.

Every check counts once in `checks`; a check that does not hold counts in `failures` and prints a
line starting with FAIL. A check does not stop its test: the bench runs to its end, so that a
design fault gives failures > 0, not a crash. A test that raises an exception is a fault of the
bench, and benches/logic.py then fails (exit 1, no figures). cocotb's own PASS or FAIL of a test
says only whether it ran to its end; each test logs its checks and failures.

Timing (tf_logic's and tf_cal's headers): CLK 40 MHz, rising edges at 12.5 + 25 n ns; the bench
drives every input 1 ns after a rising edge; CODE for the input captured at edge n is read 1 ns
after edge n+2. A calibration starts two edges after CAL_START rises (edge S of slice 0); slice
k's search takes edges S+1 (000) to S+29 (29 cycles); trial bits at S+8, S+15, S+22; CAL_BUSY
falls at S + 15 x 29. During a calibration the bench holds IIN at the ideal threshold
(k + 0.5) x 4 uA of slice k = CAL_IDX, stepping it 1 ns after the edge at which CAL_IDX changes.
"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

PERIOD_NS = 25
NSLICE = 15
SLICE_CYCLES = 29
RUN_CYCLES = NSLICE * SLICE_CYCLES


# ---- tally ------------------------------------------------------------------------------------

class Tally:
    def __init__(self):
        self.checks = 0
        self.failures = 0
        self.tests = []

    def write(self):
        path = os.environ["LOGIC_TALLY"]
        with open(path, "w") as f:
            json.dump({"checks": self.checks, "failures": self.failures, "tests": self.tests}, f)


TALLY = Tally()


def check(dut, ok, what):
    TALLY.checks += 1
    if not ok:
        TALLY.failures += 1
        dut._log.error("FAIL: %s", what)


# ---- the model's thresholds, from its parameter file ----------------------------------------

class Params:
    """tu_k and s_k of every slice, and the LSB, from the model's parameter file."""

    def __init__(self, path):
        self.tu = [None] * NSLICE
        self.s = [None] * NSLICE
        self.lsb = None
        tag = False
        with open(path) as f:
            for n, line in enumerate(f, 1):
                fields = line.split("#", 1)[0].split()
                if not fields:
                    continue
                if not tag:
                    if fields != ["tatflash_model", "1"]:
                        raise ValueError(f"{path}:{n}: first line is not 'tatflash_model 1'")
                    tag = True
                elif fields[0] == "lsb_ua" and len(fields) == 2:
                    self.lsb = float(fields[1])
                elif fields[0] == "noise_ua" and len(fields) == 2:
                    float(fields[1])
                elif fields[0] == "slice" and len(fields) == 10:
                    k = int(fields[1])
                    if not 0 <= k < NSLICE or self.tu[k] is not None:
                        raise ValueError(f"{path}:{n}: slice {k} out of range or repeated")
                    self.tu[k] = float(fields[2])
                    self.s[k] = float(fields[3])
                    if self.s[k] <= 0:
                        raise ValueError(f"{path}:{n}: s_ua must be positive")
                else:
                    raise ValueError(f"{path}:{n}: line not understood: {line.strip()!r}")
        if self.lsb is None or None in self.tu:
            raise ValueError(f"{path}: lsb_ua or a slice missing")

    def ideal(self, k):
        return (k + 0.5) * self.lsb

    def threshold(self, k, c):
        return self.tu[k] - (c - 3.5) * self.s[k]

    def chosen(self, k):
        """The largest code whose threshold is at or above the ideal, else 0."""
        best = 0
        for c in range(8):
            if self.threshold(k, c) >= self.ideal(k):
                best = c
        return best

    def path(self, k):
        """Codes of slice k after its edges S+8, S+15, S+22, S+29 (the search at IIN = ideal)."""
        c = 0
        out = []
        for b in (2, 1, 0):
            c |= 1 << b
            out.append(c)
            if self.ideal(k) > self.threshold(k, c):   # V = 1: the code is too high
                c &= ~(1 << b)
        out.append(c)
        return out

    def thermo(self, iin_ua, codes):
        return [1 if iin_ua > self.threshold(k, codes[k]) else 0 for k in range(NSLICE)]


PARAMS = Params(os.environ["TF_MODEL_PARAMS"])
CHOSEN = [PARAMS.chosen(k) for k in range(NSLICE)]


def ref_code(v):
    """tf_convert's function: X(N) = V(N) V(N-1) !V(N+1), V(-1) = 1, V(15) = 0; the highest set X
    gives N + 1, none gives 0."""
    code = 0
    for n in range(NSLICE):
        below = v[n - 1] if n > 0 else 1
        above = v[n + 1] if n < NSLICE - 1 else 0
        if v[n] and below and not above:
            code = n + 1
    return code


# ---- signals ------------------------------------------------------------------------------------

def val(sig):
    """The signal's value as an int, or None if a bit is not 0 or 1."""
    s = str(sig.value)
    if not s or any(ch not in "01" for ch in s):
        return None
    return int(s, 2)


def slice_code(dut, k):
    t = val(dut.T)
    return None if t is None else (t >> (3 * k)) & 7


def all_codes(dut):
    t = val(dut.T)
    return None if t is None else [(t >> (3 * k)) & 7 for k in range(NSLICE)]


class Bench:
    """Clock, reset, and the IIN follower: during a calibration IIN is the ideal threshold of
    slice CAL_IDX, else `idle_ua`."""

    def __init__(self, dut):
        self.dut = dut
        self.idle_ua = 0.0
        self.follow = True

    def set_iin(self, ua):
        self.dut.IIN_NA.value = int(round(ua * 1000))

    async def start(self):
        d = self.dut
        d.RST_N.value = 0
        d.CAL_START.value = 0
        d.TRIM_WE.value = 0
        d.TRIM_ADDR.value = 0
        d.TRIM_WDATA.value = 0
        d.FLIP.value = 0
        self.set_iin(0.0)
        Clock(d.CLK, PERIOD_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self._iin_follower())
        await Timer(3, "ns")
        check(d, val(d.CODE) == 0 and val(d.CAL_BUSY) == 0 and val(d.CAL_IDX) == 15
              and all_codes(d) == [4] * NSLICE,
              f"in reset: CODE {d.CODE.value}, CAL_BUSY {d.CAL_BUSY.value}, "
              f"CAL_IDX {d.CAL_IDX.value}, T {d.T.value}")
        await self.edges(3)
        d.RST_N.value = 1
        await self.edges(2)

    async def _iin_follower(self):
        d = self.dut
        while True:
            await RisingEdge(d.CLK)
            await Timer(1, "ns")
            if not self.follow:
                continue
            busy, idx = val(d.CAL_BUSY), val(d.CAL_IDX)
            if busy == 1 and idx is not None and idx < NSLICE:
                self.set_iin(PARAMS.ideal(idx))
            else:
                self.set_iin(self.idle_ua)

    async def edges(self, n=1):
        """Wait for n rising edges; return 1 ns after the last one (the bench drives there)."""
        for _ in range(n):
            await RisingEdge(self.dut.CLK)
        await Timer(1, "ns")

    async def write_trim(self, k, code):
        d = self.dut
        d.TRIM_WE.value = 1
        d.TRIM_ADDR.value = k
        d.TRIM_WDATA.value = code
        await self.edges()
        d.TRIM_WE.value = 0
        d.TRIM_ADDR.value = 0
        d.TRIM_WDATA.value = 0

    async def start_cal(self, what, hold=False):
        """CAL_START rises 1 ns after an edge; returns 1 ns after the start edge S."""
        d = self.dut
        d.CAL_START.value = 1
        await self.edges()
        check(d, val(d.CAL_BUSY) == 0, f"{what}: CAL_BUSY still 0 one edge after CAL_START rises")
        if not hold:
            d.CAL_START.value = 0
        await self.edges()
        check(d, val(d.CAL_BUSY) == 1 and val(d.CAL_IDX) == 0,
              f"{what}: start edge: CAL_BUSY {d.CAL_BUSY.value}, CAL_IDX {d.CAL_IDX.value}")

    async def run(self, what, before=None, after=None, stop=None):
        """Follow a calibration from 1 ns after its edge S of slice 0 to its end: CAL_IDX and
        CAL_BUSY at every edge, slice k's code after S+1 (000), S+8, S+15, S+22 and S+29, and the
        final codes against the model's. before and after map (slice k, cycle j) to a function
        called 1 ns after edge S+j-1 (that is, before edge S+j) and 1 ns after edge S+j of
        slice k. stop = (k, j): return 1 ns after edge S+j-1 of slice k, before edge S+j."""
        d = self.dut
        before = before or {}
        after = after or {}
        for k in range(NSLICE):
            path = PARAMS.path(k)
            for j in range(1, SLICE_CYCLES + 1):
                if stop == (k, j):
                    return
                if (k, j) in before:
                    before[(k, j)]()
                await self.edges()
                if (k, j) in after:
                    after[(k, j)]()
                c = slice_code(d, k)
                if j == 1:
                    check(d, c == 0, f"{what}: slice {k} after S+1: code {c}, expected 0 (000 load)")
                elif j in (8, 15, 22, 29):
                    want = path[(j - 8) // 7]
                    check(d, c == want, f"{what}: slice {k} after S+{j}: code {c}, expected {want}")
                busy, idx = val(d.CAL_BUSY), val(d.CAL_IDX)
                if j < SLICE_CYCLES:
                    ok = busy == 1 and idx == k
                elif k < NSLICE - 1:
                    ok = busy == 1 and idx == k + 1
                else:
                    ok = busy == 0 and idx == 15
                check(d, ok, f"{what}: slice {k}, after S+{j}: CAL_BUSY {busy}, CAL_IDX {idx}")
        codes = all_codes(d)
        check(d, codes == CHOSEN, f"{what}: final codes {codes}, expected {CHOSEN}")

    async def stream(self, what, words):
        """Conversions: word i = (IIN in uA, FLIP mask, expected CODE) set 1 ns after edge i-1,
        captured at edge i, CODE read 1 ns after edge i+2."""
        d = self.dut
        self.follow = False
        n = len(words)
        for i in range(n + 2):
            if i < n:
                self.set_iin(words[i][0])
                d.FLIP.value = words[i][1]
            await self.edges()
            if i >= 2:
                iin, flip, want = words[i - 2]
                got = val(d.CODE)
                check(d, got == want,
                      f"{what}: IIN {iin} uA, FLIP {flip:015b}: CODE {got}, expected {want}")
        d.FLIP.value = 0
        self.follow = True


def staircase_words(codes, flips=None):
    """0, 4, ..., 60 uA and back, each with its expected code from the model's thresholds at the
    given trim codes (and the FLIP mask, if any)."""
    levels = [4.0 * i for i in range(16)] + [4.0 * i for i in range(15, -1, -1)]
    words = []
    for n, iin in enumerate(levels):
        flip = flips[n] if flips else 0
        v = PARAMS.thermo(iin, codes)
        v = [b ^ ((flip >> k) & 1) for k, b in enumerate(v)]
        words.append((iin, flip, ref_code(v)))
    return words


def end_cases(codes):
    """Bubbles and sparkles at both ends of the range and in the middle: (IIN, FLIP)."""
    cases = [
        (0.0, 1 << 0),            # lone V0: X(0) needs V(-1) = 1: code 1
        (0.0, 1 << 1),            # sparkle at V1 with V0 = 0: ignored
        (0.0, 1 << 14),           # sparkle at the top alone: ignored
        (4.0, 1 << 0),            # bubble at V0 under a run of one: code 0
        (4.0, 1 << 2),            # sparkle two above the run: ignored
        (8.0, 1 << 0),            # bubble at V0 under V1
        (12.0, 1 << 1),           # bubble at V1 inside the run
        (60.0, 1 << 14),          # top comparator off: code 14 (V(15) = 0 for X(14))
        (60.0, 1 << 13),          # bubble at V13 under V14
        (60.0, 1 << 0),           # bubble at the bottom of a full run: code 15
        (56.0, 1 << 14),          # V14 on over a run to V13: code 15
        (56.0, 1 << 12),          # bubble at V12 inside the run
        (52.0, 1 << 14),          # sparkle at V14 over a run to V12: ignored
        (32.0, 1 << 3),           # bubble in the middle: the run's top wins
        (32.0, 1 << 10),          # sparkle in the middle: ignored
        (32.0, (1 << 9) | (1 << 10)),  # two adjacent ones above a gap: the highest top wins
    ]
    words = []
    for iin, flip in cases:
        v = PARAMS.thermo(iin, codes)
        v = [b ^ ((flip >> k) & 1) for k, b in enumerate(v)]
        words.append((iin, flip, ref_code(v)))
    return words


async def finish(dut, name, start):
    """Record the test as run and write the tally; start = (checks, failures) at its start."""
    TALLY.tests.append(name)
    TALLY.write()
    dut._log.info("test %s: %d checks, %d failed", name, TALLY.checks - start[0],
                  TALLY.failures - start[1])


def counts():
    return (TALLY.checks, TALLY.failures)


# ---- tests --------------------------------------------------------------------------------------

@cocotb.test()
async def conversion(dut):
    """Staircase at the reset code 4 and at the chosen codes; bubbles and sparkles at both ends."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.stream("staircase at code 4", staircase_words([4] * NSLICE))
        for k in range(NSLICE):
            await b.write_trim(k, CHOSEN[k])
        await b.stream("staircase at the chosen codes", staircase_words(CHOSEN))
        # at the chosen codes every level is read as its own index
        check(dut, [w[2] for w in staircase_words(CHOSEN)]
              == list(range(16)) + list(range(15, -1, -1)),
              "bench: the chosen codes put every staircase level on its own code")
        await b.stream("bubbles and sparkles", end_cases(CHOSEN))
    finally:
        await finish(dut, "conversion", start)


@cocotb.test()
async def trim_port(dut):
    """Writes read back through T; address 15 writes nothing; no write without TRIM_WE's edge."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        codes = [(5 * k + 3) % 8 for k in range(NSLICE)]
        for k in range(NSLICE):
            await b.write_trim(k, codes[k])
        check(dut, all_codes(dut) == codes, f"15 writes read back: {all_codes(dut)} against {codes}")
        await b.write_trim(15, 7)
        check(dut, all_codes(dut) == codes, "address 15 writes nothing")
        dut.TRIM_ADDR.value = 6
        dut.TRIM_WDATA.value = 2
        await b.edges()
        check(dut, all_codes(dut) == codes, "TRIM_WE = 0: nothing written")
        dut.TRIM_WE.value = 1
        await Timer(5, "ns")
        check(dut, all_codes(dut) == codes, "TRIM_WE = 1: nothing written before the edge")
        await b.edges()
        dut.TRIM_WE.value = 0
        codes[6] = 2
        check(dut, all_codes(dut) == codes, "slice 6 written at the edge, the others kept")
    finally:
        await finish(dut, "trim_port", start)


@cocotb.test()
async def calibration(dut):
    """A calibration against the model's thresholds, then the staircase at the codes it chose."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.start_cal("calibration")
        await b.run("calibration")
        await b.edges(100)
        check(dut, val(dut.CAL_BUSY) == 0 and all_codes(dut) == CHOSEN,
              "100 cycles after the run: idle, codes kept")
        await b.stream("staircase after the calibration", staircase_words(CHOSEN))
    finally:
        await finish(dut, "calibration", start)


@cocotb.test()
async def cal_start_held(dut):
    """CAL_START held high through a run and after it: one run, no restart."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.start_cal("CAL_START held", hold=True)
        await b.run("CAL_START held")
        for _ in range(100):
            await b.edges()
            if val(dut.CAL_BUSY) != 0:
                break
        check(dut, val(dut.CAL_BUSY) == 0 and val(dut.CAL_IDX) == 15,
              "CAL_START held high 100 cycles after the run: no restart")
        dut.CAL_START.value = 0
    finally:
        await finish(dut, "cal_start_held", start)


@cocotb.test()
async def restart(dut):
    """A new rising edge of CAL_START in slice 6's search restarts the run from slice 0."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.start_cal("restart", hold=True)

        def low():
            dut.CAL_START.value = 0

        await b.run("restart, first run", before={(6, 10): low}, stop=(6, 12))
        dut.CAL_START.value = 1          # rises 1 ns after edge S+11 of slice 6
        await b.edges()
        check(dut, val(dut.CAL_BUSY) == 1 and val(dut.CAL_IDX) == 6,
              "restart: one edge after the rise, slice 6 still searched")
        await b.edges()
        check(dut, val(dut.CAL_BUSY) == 1 and val(dut.CAL_IDX) == 0,
              f"restart: two edges after the rise, CAL_IDX {val(dut.CAL_IDX)}, expected 0")
        dut.CAL_START.value = 0
        await b.run("restart, second run")
    finally:
        await finish(dut, "restart", start)


@cocotb.test()
async def trim_we_busy(dut):
    """TRIM_WE during a run is ignored: to a slice done, to the slice searched, to one ahead."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.start_cal("TRIM_WE while busy")
        seen = {}

        def write_to(target):
            def ev():
                seen[target] = slice_code(dut, target)
                dut.TRIM_WE.value = 1
                dut.TRIM_ADDR.value = target
                dut.TRIM_WDATA.value = 7
            return ev

        def written(target):
            def ev():
                dut.TRIM_WE.value = 0
                dut.TRIM_ADDR.value = 0
                dut.TRIM_WDATA.value = 0
                check(dut, slice_code(dut, target) == seen[target],
                      f"TRIM_WE while busy: slice {target} was {seen[target]} before the edge, "
                      f"{slice_code(dut, target)} after it")
            return ev

        # slice 2 done, slice 12 ahead, and slice 7 under search at an edge that changes nothing
        # in its search (S+10); the run checks slice 7's code at S+15 and its final code
        await b.run("TRIM_WE while busy",
                    before={(7, 10): write_to(2), (7, 17): write_to(12), (7, 11): write_to(7)},
                    after={(7, 10): written(2), (7, 17): written(12), (7, 11): written(7)})
    finally:
        await finish(dut, "trim_we_busy", start)


@cocotb.test()
async def preload_011(dut):
    """Slices 3 and 10 pre-loaded with 011 before their searches: the codes found are the model's."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.write_trim(3, 3)
        await b.write_trim(10, 3)
        check(dut, slice_code(dut, 3) == 3 and slice_code(dut, 10) == 3, "011 pre-loaded")
        await b.start_cal("pre-loaded 011")
        await b.run("pre-loaded 011")
    finally:
        await finish(dut, "preload_011", start)


@cocotb.test()
async def reset_mid_calibration(dut):
    """Reset in slice 8's search: idle at once, code 4 everywhere, no run until a new edge."""
    start = counts()
    b = Bench(dut)
    try:
        await b.start()
        await b.start_cal("reset mid-run")
        await b.run("reset mid-run, until the reset", stop=(8, 17))
        await Timer(3, "ns")
        dut.RST_N.value = 0
        await Timer(1, "ns")
        check(dut, val(dut.CAL_BUSY) == 0 and val(dut.CAL_IDX) == 15
              and all_codes(dut) == [4] * NSLICE,
              f"reset mid-run, 1 ns after RST_N falls: CAL_BUSY {dut.CAL_BUSY.value}, "
              f"CAL_IDX {dut.CAL_IDX.value}, T {all_codes(dut)}")
        await b.edges(2)
        dut.RST_N.value = 1
        await b.edges(40)
        check(dut, val(dut.CAL_BUSY) == 0 and all_codes(dut) == [4] * NSLICE,
              "after the reset: idle at code 4 until CAL_START rises")
        await b.start_cal("after the reset")
        await b.run("after the reset")
    finally:
        await finish(dut, "reset_mid_calibration", start)

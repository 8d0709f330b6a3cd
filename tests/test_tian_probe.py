# ---------------------------------------------------------------------------
# test_tian_probe.py   Tian probe in ngspice against a known loop
# ---------------------------------------------------------------------------

import cmath
import math
import os
import shutil
import subprocess

import pytest

from scripts import measure

# two-pole loop of ideal parts
GM_1 = 1e-3
R_1  = 1e6
C_1  = 1e-9
GM_2 = 1e-3
R_A  = 10e3          # upstream side of the break
C_A  = 10e-12
R_B  = 10e3          # downstream side of the break
C_B  = 10e-12

DECK = f"""* Tian probe on a two-pole loop
g1   n1 0 b 0 {GM_1}
r1   n1 0 {R_1}
c1   n1 0 {C_1}
g2   0 a n1 0 {GM_2}
ra   a 0 {R_A}
ca   a 0 {C_A}
rb   b 0 {R_B}
cb   b 0 {C_B}
vprb b a dc 0 ac 0
iprb 0 b dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vprb ac = 1
ac dec 20 1 1g
let va_re = real(v(a))
let va_im = imag(v(a))
let vb_re = real(v(b))
let vb_im = imag(v(b))
wrdata probe_v.txt va_re va_im vb_re vb_im
alter vprb ac = 0
alter iprb ac = 1
ac dec 20 1 1g
let ip_re = real(i(vprb))
let ip_im = imag(i(vprb))
wrdata probe_i.txt ip_re ip_im
.endc
.end
"""


def parallel(*impedances):
    return 1.0 / sum(1.0 / z for z in impedances)


def loop_gain(freq):
    """Return ratio of the loop, both sides of the break loading node a."""
    s = 2j * math.pi * freq
    stage_1 = GM_1 * parallel(R_1, 1.0 / (s * C_1))
    stage_2 = GM_2 * parallel(R_A, 1.0 / (s * C_A), R_B, 1.0 / (s * C_B))
    return stage_1 * stage_2


def closed_form_margin():
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle)) > 1.0:
            low = middle
        else:
            high = middle
    return 180.0 + math.degrees(cmath.phase(loop_gain(low))), low


def run_probe(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; the Tian probe check cannot run"
    (folder / "probe.sp").write_text(DECK)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", "probe.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(folder / "probe_v.txt"), str(folder / "probe_i.txt")


def test_tian_probe_matches_closed_form(tmp_path):
    margin, unity = measure.loop_margin(*run_probe(tmp_path))
    expected_margin, expected_unity = closed_form_margin()
    assert 30.0 < expected_margin < 80.0
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_voltage_injection_alone_is_wrong_here(tmp_path):
    # the check above has to tell Tian's reading from a plain voltage one
    voltage_path, _ = run_probe(tmp_path)
    table = measure.read_table(voltage_path, ["frequency", "va_re", "va_im", "vb_re", "vb_im"])
    ratio = -(table["va_re"] + 1j * table["va_im"]) / (table["vb_re"] + 1j * table["vb_im"])
    margin, _ = measure.phase_margin_deg(table["frequency"], ratio)
    assert abs(margin - closed_form_margin()[0]) > 5.0

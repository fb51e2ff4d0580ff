"""Logic in Icarus"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/therm_count.sv", "rtl/differentiator.sv", "rtl/trident_cosim.sv"]


def simulate(tmp_path, bench):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), bench, *SOURCES], cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, check=True)
    print(done.stdout)
    return done.stdout


def test_differentiator_against_ideal_integrator(tmp_path):
    out = simulate(tmp_path, "tests/rtl/tb_differentiator.sv")
    cases = re.findall(r"(?m)^case (\S+): (\d+) misses$", out)
    assert [name for name, _ in cases] == ["dc_plus_0v5645", "dc_minus_0v5625", "sine_0dbfs_2mv"]
    assert all(misses == "0" for _, misses in cases)
    assert int(re.search(r"(?m)^checks = (\d+)$", out)[1]) > 1500
    assert re.search(r"(?m)^negative_full_on_positive_input = 0$", out)
    assert re.search(r"(?m)^failures = 0$", out)

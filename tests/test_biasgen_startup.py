import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hunt import bench, reading
from hunt.gmid import build

DECK = Path("benches/biasgen_startup.cir")
NETLIST = Path("netlists/biasgen.spice")
PATCH = Path("tests/faults/biasgen_no_startup.patch").resolve()
SUFFIX = {"u": 1e-6, "m": 1e-3}


def startup_row():
    limits = reading.read("signoff/biasgen.limits.toml", "limits")
    return next(row for row in limits["spec"] if row["name"] == "startup")


def seconds(text):
    return float(text[:-1]) * SUFFIX[text[-1]]


def settling(netlist, corner, ramp, folder):
    return bench.run(DECK, bench.corner_by_name(corner), [netlist], folder, params={"ramp": ramp},
                     expect=("final_ua",))


def test_the_generator_settles_after_every_ramp(tmp_path):
    row = startup_row()
    ramps = row["at"]["ramp"]
    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        found = list(pool.map(lambda ramp: settling(NETLIST, "tt", seconds(ramp), tmp_path / ramp), ramps))

    for ramp, figures in zip(ramps, found):
        assert "settle_us" in figures, f"ramp {ramp}: no settle_us, final IOUT {figures['final_ua']} uA"
        assert figures["settle_us"] <= row["max"], f"ramp {ramp}"


# Without the injector the core must stay in its zero-current state on the slowest ramp, at tt and in the cold.
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_generator_without_its_injector_prints_no_settling(corner, tmp_path):
    copy = tmp_path / "copy"
    (copy / "netlists").mkdir(parents=True)
    shutil.copy(NETLIST, copy / "netlists")
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    patched = copy / "netlists" / NETLIST.name
    assert "XSU_1" not in patched.read_text()

    figures = settling(patched, corner, seconds("1m"), tmp_path / "patched")
    assert "settle_us" not in figures, f"final IOUT {figures['final_ua']} uA"

import shutil
import subprocess
from pathlib import Path

from hunt.gmid import corners
from hunt.sizer import buffer

PATCH = Path("tests/faults/buffer_m3_undersized.patch").resolve()
TT = [corner for corner in corners.read_corners() if corner.name == "tt"]
POINT = ("tt", 10e-6)


def rw_of(design, folder):
    result = buffer.size(design, corners=TT)
    return buffer.measure(result, [(POINT, "ac", {})], folder, "test")[POINT, "plain"]["rout_w"]


def test_the_undersized_m3_breaks_the_rw_deck(buffer_result, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree("designs/buffer", copy / "designs" / "buffer")
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    patched = copy / "designs" / "buffer" / "buffer.toml"
    assert "units = {m3 = 1}" in patched.read_text()
    limit = buffer_result.design.budget["rw"]
    assert rw_of("designs/buffer/buffer.toml", tmp_path / "intact") < limit
    assert rw_of(patched, tmp_path / "patched") > limit

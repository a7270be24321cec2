"""Gray counter tests in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_gray_counter(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed"
    image = tmp_path / "gray_counter_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/gray_counter_tb.sv"),
                    str(ROOT / "rtl/gray_counter.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    print(output)
    match = re.search(r"(\d+) passed, (\d+) failed", output)
    assert match, "the testbench printed no summary"
    assert int(match.group(2)) == 0
    assert int(match.group(1)) > 200

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "sar_reset.sh"
RTL = ROOT / "rtl" / "trim_sar.sv"
CASES = Path(__file__).resolve().parent / "cases"

# outputs checked before the first start: one before the first clock edge, 8 in reset, 20 after release
CHECKS_BEFORE_START = 1 + 8 + 20


def run(tmp_path, *rtl):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    done = subprocess.run(["bash", str(SCRIPT), *map(str, rtl)], capture_output=True, text=True, env=environment)
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE)
    return done, [int(value) for value in found]


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "trim_sar.sv"
    path.write_text(text.replace(old, new))
    return path


def test_controller_known_from_reset(tmp_path):
    done, unknown = run(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert unknown == [0]
    assert " 0 wrong reset values" in done.stdout


def test_code_left_out_of_reset(tmp_path):
    done, unknown = run(tmp_path, mutant(tmp_path, "            code   <= '0;\n", ""))
    assert unknown == [7 * CHECKS_BEFORE_START]
    assert done.returncode != 0


def test_reset_taken_on_the_clock_only(tmp_path):
    rtl = mutant(tmp_path, "always_ff @(posedge clk or negedge reset_n)", "always_ff @(posedge clk)")
    done, unknown = run(tmp_path, rtl)
    assert unknown == [9]
    assert done.returncode != 0


def test_controller_that_never_asks(tmp_path):
    done, unknown = run(tmp_path, CASES / "trim_sar_silent.sv")
    assert done.returncode != 0
    assert unknown == []


def test_rtl_that_does_not_compile(tmp_path):
    done, unknown = run(tmp_path, mutant(tmp_path, "endmodule", "endmodul"))
    assert done.returncode != 0
    assert unknown == []


def test_missing_rtl(tmp_path):
    done, unknown = run(tmp_path, tmp_path / "absent.sv")
    assert done.returncode != 0
    assert unknown == []

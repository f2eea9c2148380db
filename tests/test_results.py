import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROGRAM = Path(__file__).resolve().parents[1] / "tools" / "results.py"
CASES = Path(__file__).resolve().parent / "cases" / "results"
RUN = "the demo run"


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def run(root, *documents, folder=None):
    documents = documents or ("doc.md", "doc.rst")
    command = [sys.executable, str(PROGRAM), "--root", str(root), str(folder or root / "values"), RUN]
    return subprocess.run(command + [str(root / name) for name in documents], capture_output=True, text=True)


def table(root, name="doc.md"):
    return {line.split(" | ")[0].lstrip("| "): line for line in (root / name).read_text().splitlines()
            if line.startswith("| ") and not line.startswith("| Row ")}


def values(root, row, lines):
    path = root / "values" / "demo.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{row},")]
    path.write_text("\n".join(kept + [f"{row},{where},{value},{unit},schematic" for where, value, unit in lines]) + "\n")


def test_known_answer(root):
    done = run(root)
    assert done.returncode == 0, done.stderr
    assert table(root) == {
        "swing": "| swing | at least 0.4 V | 0.6541 V | ss_hot | osc | met |",
        "current": "| current | at most 2.4 mA | 1.391 mA | tt | osc | met |",
        "ratio": "| ratio | at least 3 | 3.32 | ss_hot, sample 2 of 4 | negres | met |",
        "reversals": "| reversals | at most 0 | 0 | tt, 3 samples | trim | met |",
        "trimmed": "| trimmed | at most 30 ppm | 11.3 ppm | ss_hot at 25 C and 1.2 V | model | met |",
        "drift": "| drift | at most 50 ppm | 129.3 ppm | ff_cold | drift | unmet (stretch) |",
        "off_current": "| off_current | at most 2 uA | 0.043 uA | ss_hot | disable | met |",
    }
    text = (root / "doc.md").read_text()
    assert text.count(f"Written by tools/results.py from the signoff tables of {RUN}") == 2
    assert "| swing | 0.1 V |" not in text
    assert text.startswith("# demo\n\nRows of the specification.\n\n<!-- results: demo/spec -->\n")
    assert text.endswith("<!-- end results -->\n\nText after the tables.\n")
    assert text.index("| drift ") < text.index("Rows of the project.") < text.index("| off_current ")


def test_known_answer_restructured_text(root):
    assert run(root).returncode == 0
    text = (root / "doc.rst").read_text()
    assert "   * - ratio\n     - at least 3\n     - 3.32\n     - ss_hot, sample 2 of 4\n     - negres\n     - met\n" in text
    assert "   * - off_current\n     - at most 2 uA\n     - 0.043 uA\n" in text
    assert "9 uA" not in text
    assert text.count(".. list-table::") == 2
    assert text.endswith(".. end results\n\nText after the tables.\n")


def test_second_run_changes_nothing(root):
    assert run(root).returncode == 0
    first = (root / "doc.md").read_text(), (root / "doc.rst").read_text()
    assert run(root).returncode == 0
    assert ((root / "doc.md").read_text(), (root / "doc.rst").read_text()) == first


def test_binding_row_out_of_its_limit_is_unmet(root):
    values(root, "current", [("tt", 2.61, "mA")])
    assert run(root).returncode == 0
    assert table(root)["current"] == "| current | at most 2.4 mA | 2.61 mA | tt | osc | unmet |"


@pytest.mark.parametrize("order", [1, -1])
def test_least_value_of_a_min_row_either_order(root, order):
    values(root, "swing", [("tt", 0.52, "V"), ("ff_cold", 0.47, "V")][::order])
    assert run(root).returncode == 0
    assert table(root)["swing"] == "| swing | at least 0.4 V | 0.47 V | ff_cold | osc | met |"


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_value_of_a_max_row_either_order(root, order):
    values(root, "off_current", [("ss_cold", 0.31, "uA"), ("ss_hot", 0.62, "uA")][::order])
    assert run(root).returncode == 0
    assert table(root)["off_current"] == "| off_current | at most 2 uA | 0.62 uA | ss_hot | disable | met |"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_either_order(root, order):
    values(root, "ratio", [("ss_cold sample 1", 3.8, ""), ("ss_cold sample 2", 3.1, "")][::order])
    assert run(root).returncode == 0
    assert table(root)["ratio"] == "| ratio | at least 3 | 3.1 | ss_cold, sample 2 of 2 | negres | met |"


def test_new_row_needs_no_edit(root):
    with open(root / "signoff" / "demo.toml", "a") as config:
        config.write('\n[[spec]]\nname = "step_cold"\nfigure = "trim.step_max_ppm"\nmax = 30\nunit = "ppm"\n')
    with open(root / "values" / "demo.csv", "a") as table_file:
        table_file.write("step_cold,ss_cold sample 1,28.1,ppm,schematic\nstep_cold,ss_cold sample 2,28.8,ppm,schematic\n")
    assert run(root).returncode == 0
    assert table(root)["step_cold"] == "| step_cold | at most 30 ppm | 28.8 ppm | ss_cold, sample 2 of 2 | trim | met |"


def test_missing_file(root):
    before = (root / "doc.md").read_text()
    done = run(root, folder=root / "elsewhere")
    assert done.returncode != 0
    assert "demo.csv: no such file" in done.stderr
    assert (root / "doc.md").read_text() == before


def test_missing_row(root):
    values(root, "trimmed", [])
    done = run(root)
    assert done.returncode != 0
    assert "no value for the row trimmed" in done.stderr


def test_row_unknown_to_the_configuration(root):
    values(root, "gain", [("tt", 40.0, "dB")])
    done = run(root)
    assert done.returncode != 0
    assert "gain is no [[spec]] row of signoff/demo.toml" in done.stderr


@pytest.mark.parametrize("line, words", [
    ("swing,tt,0.8o,V,schematic", "line 29: the value '0.8o' is not a number"),
    ("swing,tt,0.8,V", "line 29: 4 fields, not 5"),
    ("swing,tt,nan,V,schematic", "line 29: the value 'nan' is not finite"),
    ("", "line 29: 0 fields, not 5"),
])
def test_garbled_line(root, line, words):
    path = root / "values" / "demo.csv"
    path.write_text(path.read_text() + line + "\n")
    before = (root / "doc.rst").read_text()
    done = run(root)
    assert done.returncode != 0
    assert words in done.stderr
    assert (root / "doc.rst").read_text() == before


def test_garbled_header(root):
    path = root / "values" / "demo.csv"
    path.write_text("row;where;value;unit;netlist\n" + path.read_text().split("\n", 1)[1])
    done = run(root)
    assert done.returncode != 0
    assert "line 1: the header" in done.stderr


def test_unclosed_table(root):
    path = root / "doc.md"
    path.write_text(path.read_text().replace("<!-- end results -->\n\nText after", "Text after"))
    done = run(root, "doc.md")
    assert done.returncode != 0
    assert "has no '<!-- end results -->' after it" in done.stderr

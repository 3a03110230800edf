import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import readme_results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "readme_results"


def run(tmp_path, table, run_name="CI of commit 1234abc"):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "README.md", readme)
    rc = readme_results.main(["--table", str(table), "--run", run_name, "--readme", str(readme)])
    return rc, readme.read_text()


def test_rows_in_order_with_units(tmp_path):
    rc, text = run(tmp_path, CASES / "table.md")
    assert rc == 0
    assert "old table" not in text
    assert "in CI of commit 1234abc." in text
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert lines[0].startswith("| row | limit | worst |")
    assert lines[1] == ("| Ones density over the 128 bits | 0.605 to 0.645 | 0.633 | ss_cold | 0.625 to 0.633 | "
                        "met on the schematic |")
    assert lines[2] == ("| Supply current while converting | at most 10 uA | 3.93 uA | tt | 3.93 to 3.93 uA | "
                        "met on the schematic |")
    assert lines[3].startswith("| First-integrator phase margin | at least 55 deg | 67.3 deg | ff_hot | 67.3 to 82.2")
    assert text.rstrip().endswith("## Use")


def test_garbled_row_fails(tmp_path):
    rc, text = run(tmp_path, CASES / "garbled.md")
    assert rc == 1
    assert "old table" in text


def test_missing_table_fails(tmp_path):
    rc, _ = run(tmp_path, tmp_path / "none.md")
    assert rc == 1


def test_wrong_header_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text().replace("| Worst |", "| Value |"))
    rc, _ = run(tmp_path, table)
    assert rc == 1


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Part\n\n## Results\n")
    rc = readme_results.main(["--table", str(CASES / "table.md"), "--run", "CI of x", "--readme", str(readme)])
    assert rc == 1
    assert readme.read_text() == "# Part\n\n## Results\n"


def test_empty_run_name_fails(tmp_path):
    rc, _ = run(tmp_path, CASES / "table.md", run_name="  ")
    assert rc == 1


def test_limit_without_a_number_takes_no_unit(tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text()
                     + "| Area of the drawn block | no limit | 812 | um2 | tt | 812 | 812 | reported |\n")
    rc, text = run(tmp_path, table)
    assert rc == 0
    assert "| Area of the drawn block | no limit | 812 um2 | tt | 812 to 812 um2 | reported |" in text

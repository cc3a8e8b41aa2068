"""Lint of the lane logic with Icarus and Yosys read_slang."""
import shutil
import subprocess
from pathlib import Path

LOGIC = Path(__file__).resolve().parent.parent / "logic"


def lint(folder, build):
    return subprocess.run(["make", "-C", str(folder), "lint", f"BUILD={build}"],
                          capture_output=True, text=True, timeout=300)


def copy_logic(tmp_path):
    folder = tmp_path / "logic"
    folder.mkdir()
    for source in list(LOGIC.glob("*.sv")) + [LOGIC / "Makefile"]:
        shutil.copy(source, folder)
    return folder


def test_logic_passes_lint(tmp_path):
    result = lint(LOGIC, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_slang_only_error_fails_lint(tmp_path):
    # Icarus takes $isunknown, read_slang does not: the second tool must still run and fail
    folder = copy_logic(tmp_path)
    source = folder / "rx_sync.sv"
    text = source.read_text().replace("assign q_o = stage_q[1];",
                                      "assign q_o = $isunknown(stage_q) ? 1'b0 : stage_q[1];")
    source.write_text(text)
    assert lint(folder, tmp_path / "build").returncode != 0


def test_garbled_source_fails_lint(tmp_path):
    folder = copy_logic(tmp_path)
    with open(folder / "rx_deser.sv", "a") as handle:
        handle.write("module broken (input logic a\n")
    assert lint(folder, tmp_path / "build").returncode != 0


def test_missing_module_fails_lint(tmp_path):
    folder = copy_logic(tmp_path)
    (folder / "rx_snapshot.sv").unlink()
    assert lint(folder, tmp_path / "build").returncode != 0

# Cell pictures

import subprocess
import sys
from pathlib import Path

from gwatta import build

ROOT = Path(__file__).resolve().parent.parent
RENDER = ROOT / "tools" / "render.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(RENDER), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120)


def test_render_writes_a_picture(tmp_path):
    print("render sw_lv_small")
    build.write("sw_lv_small", build.PRIMITIVES["sw_lv_small"], tmp_path)
    result = run("--gds", tmp_path, "--out", tmp_path / "pictures", "sw_lv_small")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    png = tmp_path / "pictures" / "sw_lv_small.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size > 2000


def test_render_refuses_a_missing_cell(tmp_path):
    print("render a cell that was not built")
    result = run("--gds", tmp_path, "--out", tmp_path, "nokit_cell")
    assert result.returncode == 2
    assert "nokit_cell.gds not found" in result.stderr


def test_render_refuses_a_garbled_file(tmp_path):
    print("render a file that is not GDS")
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    result = run("--gds", tmp_path, "--out", tmp_path, "garbled")
    assert result.returncode == 2
    assert "garbled.gds is not a readable layout" in result.stderr
    assert not (tmp_path / "garbled.png").exists()


def test_render_refuses_a_width_out_of_range(tmp_path):
    for width, code in ((99, 2), (4001, 2)):
        print(f"render at {width} px")
        assert run("--width", width, "--gds", tmp_path, "--out", tmp_path, "x").returncode == code

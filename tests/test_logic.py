import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "gulcap_seq.sv", ROOT / "tests" / "logic" / "gulcap_seq_tb.sv"]


def test_sequencer_bench(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not installed"

    image = tmp_path / "gulcap_seq_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)

    # -N turns the bench's $stop on failure into exit code 1
    result = subprocess.run([vvp, "-N", str(image)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, result.stdout
    assert int(summary.group(1)) > 0
    assert int(summary.group(2)) == 0, result.stdout
    assert "unknowns = 0" in lines
    assert result.returncode == 0, result.stdout

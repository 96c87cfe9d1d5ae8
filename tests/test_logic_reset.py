import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_TB = ROOT / "benches" / "logic" / "pll_ctrl_reset_tb.sv"


def reset_test(rtl_dir, work):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus is needed for the reset test"
    image = work / "reset.vvp"
    sources = sorted(str(path) for path in rtl_dir.glob("pll_ctrl*.sv"))
    subprocess.run([iverilog, "-g2012", "-I", str(rtl_dir), "-o", str(image)] + sources + [str(RESET_TB)],
                   check=True)
    text = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True).stdout
    return int(re.search(r"^unknown_outputs = (\d+)$", text, re.M).group(1)), text


def test_reset_test_passes_on_the_rtl(tmp_path):
    unknown, _ = reset_test(ROOT / "rtl", tmp_path)
    assert unknown == 0


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "pll_ctrl_regs.sv"
    text = regs.read_text()
    assert "if (!rst_n) rdata <= 8'd0;" in text
    regs.write_text(text.replace("if (!rst_n) rdata <= 8'd0;", "if (1'b0) rdata <= 8'd0;"))
    unknown, text = reset_test(rtl, tmp_path)
    assert unknown == 1 and "ERROR reset: rdata was unknown" in text

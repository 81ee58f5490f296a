#!/usr/bin/env python3
# ==============================================================================
# synth.py  Synthesise sar_ctrl onto sky130_fd_sc_hd cells
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SOURCE = ROOT / "rtl/sar_ctrl.sv"
OUTPUT = ROOT / "build/logic"
PREFIX = "sky130_fd_sc_hd__"

# Mapping set, kept small so that the SPICE netlist stays stable. ABC stops
# without a buffer in the library, so buf_1 stays in even when unused.
ALLOWED = [
    "inv_1", "buf_1", "conb_1",
    "nand2_1", "nor2_1", "nand3_1", "nor3_1",
    "a21oi_1", "o21ai_1", "a22oi_1", "o22ai_1",
    "mux2_1", "mux2i_1", "xor2_1", "xnor2_1",
    "dfrtp_1", "dfstp_1",
]


def liberty_cells(path):
    text = path.read_text()
    return re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.M)


def yosys_script(dont_use):
    exclude = " ".join(f"-dont_use {name}" for name in dont_use)
    lib = str(LIBERTY)
    return "\n".join([
        f"read_liberty -lib {lib}",
        f"read_slang {SOURCE}",
        "hierarchy -check -top sar_ctrl",
        "synth -flatten -top sar_ctrl",
        f"dfflibmap -liberty {lib} {exclude}",
        f"abc -liberty {lib} {exclude}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {PREFIX}conb_1 HI -locell {PREFIX}conb_1 LO",
        "check -assert",
        f"stat -liberty {lib}",
        f"write_verilog -noattr {OUTPUT / 'sar_ctrl.v'}",
        f"write_json {OUTPUT / 'sar_ctrl.json'}",
    ]) + "\n"


def main():
    if not LIBERTY.is_file():
        sys.exit(f"synth.py: no Liberty file {LIBERTY}")
    OUTPUT.mkdir(parents=True, exist_ok=True)

    cells = liberty_cells(LIBERTY)
    allowed = {PREFIX + name for name in ALLOWED}
    missing = allowed - set(cells)
    if missing:
        sys.exit(f"synth.py: cells missing from the Liberty file: {sorted(missing)}")
    dont_use = sorted(set(cells) - allowed)

    script = OUTPUT / "synth.ys"
    script.write_text(yosys_script(dont_use))
    log = OUTPUT / "synth.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"synth.py: yosys failed, see {log}")

    result = subprocess.run([sys.executable, str(ROOT / "flow/spice_netlist.py")])
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()

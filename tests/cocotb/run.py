# ----------------------------------------------------------------------------
# run.py  build and run the cocotb loop bench in Icarus
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE  = Path(__file__).resolve().parent
ROOT  = HERE.parents[1]
BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cocotb")


def main():
    # The runner hands sys.path to the simulator's Python as PYTHONPATH.
    sys.path[:0] = [str(ROOT), str(HERE)]
    runner = get_runner("icarus")
    runner.build(sources=[HERE / "weldclk_loop_top.sv", ROOT / "rtl" / "weldclk_ctrl.sv"],
                 hdl_toplevel="weldclk_loop_top", build_dir=BUILD, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel="weldclk_loop_top", test_module="loop_cases", build_dir=BUILD,
                test_dir=BUILD)


if __name__ == "__main__":
    sys.exit(main())

"""The logic's top, scire_ctrl, built in Icarus for cocotb, and the CPU seconds of its simulations."""
import resource
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "scire_ctrl"
TIMESCALE = ("1ns", "1ps")


class LogicError(Exception):
    pass


def cpu_seconds():
    """CPU seconds of this process and of the simulators it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def build(folder, sources=None, parameters=None):
    """scire_ctrl in Icarus; the build log goes to folder/build.log."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is missing from this machine")
    from cocotb_tools.runner import get_runner
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources or sorted(RTL.glob("*.sv")), hdl_toplevel=TOP, build_dir=folder,
                     parameters=parameters or {}, timescale=TIMESCALE, always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, OSError, SystemExit) as error:
        raise LogicError(f"Icarus build failed ({error}), see {folder / 'build.log'}") from error
    return runner

import math
import os
import re
import subprocess
from pathlib import Path

DONE = "agarin run complete"


class SpiceError(RuntimeError):
    pass


def write_spiceinit(folder):
    """The sign-off tool points SPICE_USERINIT_DIR at its own init file, which then wins."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    user_init = os.environ.get("SPICE_USERINIT_DIR")
    if not (user_init and Path(user_init, ".spiceinit").is_file()):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")


def check_log(text, where):
    # ngspice can give up on a time step and still exit 0, so every deck echoes DONE last
    for line in text.splitlines():
        lowered = line.strip().lower()
        # ngspice can print its error at the end of a progress line
        if (lowered.startswith(("error ", "fatal")) or "error:" in lowered or "timestep too small" in lowered
                or "simulation(s) aborted" in lowered):
            raise SpiceError(f"{where}: {line.strip()}")
    if DONE not in text:
        raise SpiceError(f"{where}: the run did not reach its end")


# CPU seconds of each finished run, by its folder and name, so runs side by side can be told apart
RUN_CPU_SECONDS = {}


def run(deck, folder, name):
    """Run the deck text as NAME.sp in folder and return its log."""
    folder = Path(folder)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU_SECONDS[str(folder.resolve()), name] = usage.ru_utime + usage.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode:
        raise SpiceError(f"{folder / name}.log: ngspice exit code {process.returncode}")
    check_log(text, f"{folder / name}.log")
    return text


def run_cpu_seconds(folder, name):
    """CPU seconds of the last run of NAME in folder; a run that never finished in this process fails."""
    key = str(Path(folder).resolve()), name
    if key not in RUN_CPU_SECONDS:
        raise SpiceError(f"no finished run {name} in {folder}")
    return RUN_CPU_SECONDS[key]


def figure(log, name):
    """The one value printed as `name = number` in a run's log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise SpiceError(f"expected one line '{name} = value' in the log, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise SpiceError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {values[0]} is not finite")
    return value

# ----------------------------------------------------------------------------
# spice.py  ngspice runs on the kit from Python
# ----------------------------------------------------------------------------
"""Run an ngspice deck at one corner of the kit in its own folder.

Used by the sizing and characterisation scripts in design/ and by the
command benches, which get their header from signoff instead.
"""
import os
import pathlib
import re
import subprocess

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# process name -> (mos, res, cap) library sections
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}


# ngspice reports some failures only as notes and goes on
FAILURES = r"^(Error|.*[Ff]atal|.*simulation aborted|.*Timestep too small)"


class SimulationError(RuntimeError):
    pass


# the same as [spice] options in signoff/pintail.toml
OPTIONS = "method=trap reltol=1e-4 trtol=1"


def header(process="tt", temp=27.0, vdd=1.2, res=None, cap=None, mismatch=False, seed=1):
    mos, res_default, cap_default = CORNERS[process]
    res = res or res_default
    cap = cap or cap_default
    tail = "_mismatch" if mismatch else ""
    return "\n".join([
        f"* {process}, {vdd} V, {temp} C, {res}, {cap}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}{tail}",
        f".lib {MODELS}/cornerRES.lib {res}{tail}",
        f".lib {MODELS}/cornerCAP.lib {cap}{tail}",
        f".option seed={seed} {OPTIONS}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


TIMEOUT = 600   # s, one ngspice run


def run(deck, folder, timeout=TIMEOUT):
    """Write deck into folder, run ngspice in batch mode, return its output.
    timeout None waits for ngspice however long it takes."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(FAILURES, output, re.M):
        raise SimulationError(f"ngspice failed in {folder}:\n" + output[-2000:])
    return output


def values(output):
    """Every 'name = number' line of an ngspice output, as a dict."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", output, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found

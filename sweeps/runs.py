# ---------------------------------------------------------------------------
# runs.py                sign-off simulations and their printed figures
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ROW    = re.compile(r"^row (\S+), (.*)$")


class RunError(Exception):
    """A simulation that did not run or left no figures."""


def simulate(config, benches, corner, out, samples=0, cores=1):
    """One signoff sim call. Returns its printed lines and the row verdicts.

    With no corner named, each row runs at its own corners.
    """
    command = ["signoff", "sim", config, *benches, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    if corner:
        command += ["--corner", corner]
    done = subprocess.run(command, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    pathlib.Path(out).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(out) / "sweep.log").write_text("\n".join(lines) + "\n")
    rows = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = match.group(2)
    return lines, rows


def figures(log):
    """Every 'name = number' line of one run's log."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_folders(out, bench):
    """Run folders of one bench under a sim's output folder, by corner and sample."""
    base = pathlib.Path(out) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{base} is missing")
    return sorted(path for path in base.iterdir() if path.is_dir())


def bench_figures(folder):
    """Figures of one run: the deck's log and, where there is one, the post script's."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        found.update(figures(log))
    if not found:
        raise RunError(f"{folder} printed no figures")
    return found


def warn(message):
    print(message, file=sys.stderr)

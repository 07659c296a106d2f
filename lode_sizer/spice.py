import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=")
FIGURE = re.compile(
    rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+(?:at|targ|trig)=\s*{NUMBER})*\s*$"
)
ERROR = re.compile(
    r"\berror\b|failed!|\baborted\b|singular matrix|timestep too small"
    r"|iteration limit|not available|unknown subckt|could not find",
    re.IGNORECASE,
)


SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


class SpiceError(RuntimeError):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if not ASSIGNMENT.match(line):
            continue

        # meas may append "at=", "targ=" and "trig=" values, which are not figures
        match = FIGURE.match(line)
        if not match:
            raise SpiceError(f"unparsable figure line: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise SpiceError(f"figure {name} printed twice")
        figures[name] = value
    return figures


def write_spiceinit(folder):
    # An OpenMP build of ngspice runs two threads unless num_threads is set before the
    # circuit is set up, and OMP_NUM_THREADS is overridden, so the run folder gets its own
    # .spiceinit. The kit's binned models read wrongly without the hsa compatibility mode.
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


def run_deck(path, workdir, expected=(), ngspice="ngspice", timeout=1800):
    path = Path(path).resolve()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    write_spiceinit(workdir)

    try:
        result = subprocess.run(
            [ngspice, "-b", str(path)],
            cwd=workdir,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        raise SpiceError(f"ngspice ran past {timeout} s on {path.name}") from expired
    (workdir / "ngspice.out").write_text(result.stdout)
    (workdir / "ngspice.err").write_text(result.stderr)

    errors = [
        line.strip()
        for line in (result.stdout + "\n" + result.stderr).splitlines()
        if ERROR.search(line)
    ]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {path.name}: {detail}")

    figures = parse_figures(result.stdout)
    if not figures:
        raise SpiceError(f"{path.name} printed no figures")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"{path.name} printed no {', '.join(missing)}")
    return figures

import re
import subprocess
import threading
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


# RUNNING NGSPICE
# The ngspice processes that are running, so that an interrupt can end them. A thread pool
# waits for its threads on the way out, and they would otherwise wait for ngspice.
children = set()
children_lock = threading.Lock()


def start(command, **options):
    process = subprocess.Popen(command, **options)
    with children_lock:
        children.add(process)
    return process


def finish(process):
    with children_lock:
        children.discard(process)


def stop_children():
    with children_lock:
        running = list(children)
    for process in running:
        if process.poll() is None:
            process.kill()


class stopping_children:
    """End the running ngspice processes when an interrupt leaves the block."""

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is not None and issubclass(kind, KeyboardInterrupt):
            stop_children()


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

    process = start([ngspice, "-b", str(path)], cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        process.kill()
        process.communicate()
        raise SpiceError(f"ngspice ran past {timeout} s on {path.name}") from expired
    finally:
        finish(process)
    (workdir / "ngspice.out").write_text(stdout)
    (workdir / "ngspice.err").write_text(stderr)

    errors = [
        line.strip()
        for line in (stdout + "\n" + stderr).splitlines()
        if ERROR.search(line)
    ]
    if process.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit status {process.returncode}"
        raise SpiceError(f"ngspice failed on {path.name}: {detail}")

    figures = parse_figures(stdout)
    if not figures:
        raise SpiceError(f"{path.name} printed no figures")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"{path.name} printed no {', '.join(missing)}")
    return figures

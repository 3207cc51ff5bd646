"""V2I benches at one corner"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# signoff runs this as the command of the v2i and v2i_power_up benches, once
# for each corner, from the project's root:
#
#     python3 benches/v2i_run.py DECK
#
# It writes run.sp in SIGNOFF_DIR from the kit's header, the V2I's netlist
# and DECK, copies in the corner's operating point where DECK includes one,
# runs ngspice on one thread and prints the figures of benches/v2i_post.py.
# A missing input, an ngspice error or a missing raw file ends it with exit
# code 1 and a message on stderr.

ROOT = Path(__file__).resolve().parent.parent
OPERATING_POINTS = ROOT / "designs" / "interpolator" / "operating_points"
OPERATING_POINT = "operating_point.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
ERROR = re.compile(r"(?m)^\s*((?:Error|ERROR)\b.*|.*[Tt]imestep too small.*|.*[Ss]imulation interrupted.*)$")
INCLUDE = re.compile(rf"(?im)^\s*\.include\s+['\"]?{re.escape(OPERATING_POINT)}['\"]?\s*$")

sys.path.insert(0, str(Path(__file__).resolve().parent))
import v2i_post  # noqa: E402


class Failed(Exception):
    """A run from which no figure can be made."""


def compose(deck_path, environ):
    """The text of run.sp: title, kit header, netlist, then the deck's body."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise Failed(f"no deck at {deck_path}")
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise Failed(f"{deck_path} is empty")
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(name) or not Path(environ[name]).is_file():
            raise Failed(f"{name} names {environ.get(name)!r}, which is missing")
        paths[name] = Path(environ[name]).resolve()
    return "\n".join([lines[0], f".include {paths['SIGNOFF_HEADER']}", f".include {paths['SIGNOFF_NETLIST']}",
                      *lines[1:]]) + "\n"


def operating_point(deck_text, corner, folder, source=OPERATING_POINTS):
    """Copy the corner's operating point into folder when the deck includes one."""
    if not INCLUDE.search(deck_text):
        return None
    path = Path(source) / f"{corner}.spice"
    if not path.is_file():
        raise Failed(f"the deck includes {OPERATING_POINT}, and corner {corner} has none at {path}")
    shutil.copyfile(path, Path(folder) / OPERATING_POINT)
    return path


def simulate(folder):
    """Run ngspice on run.sp in folder and fail on any error it prints or a missing raw file."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / v2i_post.RAW).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise Failed("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        raise Failed(f"ngspice ended with code {done.returncode}: {errors[0].strip() if errors else 'no message'};"
                     f" see {folder / 'ngspice.log'}")
    if not (folder / v2i_post.RAW).is_file():
        raise Failed(f"ngspice wrote no {v2i_post.RAW} in {folder}")


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        if len(argv) != 1:
            raise Failed("give one deck, benches/v2i.sp or benches/v2i_power_up.sp")
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
                   if not environ.get(name)]
        if missing:
            raise Failed(f"the environment lacks {' and '.join(missing)}, which signoff sets for a bench's command")
        folder = Path(environ["SIGNOFF_DIR"])
        text = compose(argv[0], environ)
        point = operating_point(text, environ["SIGNOFF_CORNER"], folder)
        (folder / "run.sp").write_text(text)
        print(f"# deck {argv[0]} at {environ['SIGNOFF_CORNER']}, operating point {point or 'none'}", flush=True)
        simulate(folder)
        lines = v2i_post.report(environ, v2i_post.CURRENTS)
    except (Failed, v2i_post.Refused) as error:
        print(f"v2i_run: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

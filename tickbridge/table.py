"""Runs benches through signoff sim at the chosen corners and prints one table of their figures."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import figures


class ConfigError(ValueError):
    pass


def configuration(path, root="."):
    """Corners and rows of a sign-off configuration and the files that it includes.

    Includes are named from the project's root. Each corner and row dict gains own = True when
    the configuration itself holds it, and own = False when an included (locked) file does.
    """

    def read(name):
        try:
            return tomllib.loads(Path(name).read_text())
        except FileNotFoundError:
            raise ConfigError(f"{name} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{name}: {error}") from None

    config = read(path)
    includes = config.get("include", [])
    parts = [(read(Path(root) / name), False) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append((config, True))
    corners = [corner | {"own": own} for part, own in parts for corner in part.get("corner", [])]
    rows = [row | {"own": own} for part, own in parts for row in part.get("spec", [])]
    return corners, rows


def run_folder(out, bench, corner):
    """Folder in which signoff sim --out OUT left one bench's run at one corner."""
    return Path(out, "spec", bench, re.sub(r"[^\w.+-]", "_", corner))


def run_logs(folder):
    """Text of the logs that one run left, deck, post script and command in that order."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise LookupError(f"no log in {folder}")
    return "\n".join(log.read_text() for log in logs)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tickbridge.table")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/tickbridge.toml")
    parser.add_argument("--corner", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--schematic", action="store_true")
    args = parser.parse_args()

    command = ["signoff", "sim", args.config, *args.benches, "--corner", args.corner, "--samples", "0", "--out", args.out]
    done = subprocess.run(command + ["--schematic"] * args.schematic, capture_output=True, text=True)
    print(done.stdout, end="", file=sys.stderr)

    corners = args.corner.split(",")
    columns = {corner: {} for corner in corners}
    broken = []
    for bench in args.benches:
        for corner in corners:
            folder = run_folder(args.out, bench, corner)
            try:
                columns[corner][bench] = figures.parse(run_logs(folder))
            except (LookupError, figures.FigureError) as error:
                broken.append(f"{bench} at {corner}: {error}")
            if bench == "opcheck" and (folder / "command.log").exists():
                print(f"{bench} at {corner}:\n{(folder / 'command.log').read_text()}")
    print(figures.table(columns))
    for line in broken:
        print(line, file=sys.stderr)
    return 1 if broken or done.returncode not in (0, 1) else 0


if __name__ == "__main__":
    sys.exit(main())

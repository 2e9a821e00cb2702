"""ngspice runs at the project's corners, for benches run outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sagtic.limits.toml"
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                      r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector|"
                      r"Undefined parameter|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def wire_scale():
    """Scale of the wire capacitors on the ring, regulator and qbuffer instances, from $SAGTIC_WSCALE (default 1).
    Under signoff any other value is refused, so that no signed-off figure is made at a study's load."""
    text = os.environ.get("SAGTIC_WSCALE", "").strip()
    if not text:
        return 1.0
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SAGTIC_WSCALE '{text}' is not a number") from None
    if not (value > 0 and value < 100):
        raise SimulationError(f"SAGTIC_WSCALE {value:g} is out of range")
    if value != 1 and os.environ.get("SIGNOFF_DIR"):
        raise SimulationError(f"SAGTIC_WSCALE {value:g} is set under signoff")
    return value


def corners():
    """{name: corner table} from the specification's limits."""
    with open(LIMITS, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


def header(corner, temp=None, params=None, vdd=None):
    table = corners()[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{table['process'].upper()}.pm",
             f".temp {table['temp'] if temp is None else temp}", f".param vdd={table['vdd'] if vdd is None else vdd}"]
    lines += [f".param {name}={value}" for name, value in (table["params"] | (params or {})).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", header_text="", timeout=None):
    """Run a deck body after a header, in folder. Returns the log; raises SimulationError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header_text}{deck_text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURES.search(log):
        line = next((line for line in log.split("\n") if FAILURES.search(line)), f"exit code {done.returncode}")
        raise SimulationError(f"{deck}: {line.strip()}")
    return log


def values(log):
    """{name: last value} of the 'name = number' lines of a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    for name, number in re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d\S*)\s+(?:at|from|with)=", log):
        found[name.lower()] = float(number)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out")
    parser.add_argument("-p", "--param", action="append", default=[], metavar="NAME=VALUE",
                        help="set after the deck, so it overrides the deck's own .param")
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    folder = Path(args.out or ROOT / "build" / "runs" / f"{deck.stem}_{args.corner}")
    try:
        scale = wire_scale()
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    params = ({"wscale": f"{scale:.8g}"} if scale != 1 else {}) | dict(pair.split("=", 1) for pair in args.param)

    # ngspice takes the last definition of a parameter, so these follow the deck
    overrides = "".join(f"\n.param {name}={value}" for name, value in params.items())
    try:
        log = run(f'.include "{deck}"{overrides}', folder, deck.stem, header(args.corner, args.temp, None, args.vdd))
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.split("\n"):
        if re.match(r"^\s*\w+\s*=\s*[-+]?\d", line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())

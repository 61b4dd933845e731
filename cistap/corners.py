"""Corner names of the sparams command"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = Path(__file__).resolve().parents[1] / "signoff" / "corners.limits.toml"

# process names as users type them, each standing for its hot corner
PROCESS_CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_hot"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Setting:
    typed: str
    corner: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def temp_text(self):
        return f"{self.temp:g}"

    @property
    def folder(self):
        return f"{self.typed}_{self.temp_text}"


def read_corners(path=CORNERS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: corner file is missing")
    with open(path, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return {entry["name"]: entry for entry in corners}


def allowed(corners):
    names = list(PROCESS_CORNERS) + [name for name in corners if name not in PROCESS_CORNERS]
    temps = [float(entry["temp"]) for entry in corners.values()]
    return (f"CORNER takes {', '.join(names)}, and TEMP takes a number of degrees C "
            f"from {min(temps):g} to {max(temps):g}")


def setting(typed, temp=None, path=CORNERS):
    """Sign-off corner and temperature for a CORNER and TEMP as typed."""
    corners = read_corners(path)
    typed = (typed or "").strip()
    name = PROCESS_CORNERS.get(typed, typed)
    if name not in corners:
        raise CornerError(f"no corner '{typed}'. {allowed(corners)}")
    entry = corners[name]

    # check the temperature against the corners' own range
    low = min(float(item["temp"]) for item in corners.values())
    high = max(float(item["temp"]) for item in corners.values())
    if temp is None or str(temp).strip() == "":
        value = float(entry["temp"])
    else:
        try:
            value = float(temp)
        except ValueError:
            raise CornerError(f"TEMP={temp} is not a number. {allowed(corners)}") from None
        if not math.isfinite(value) or not low <= value <= high:
            raise CornerError(f"TEMP={temp} is outside {low:g} to {high:g} C. {allowed(corners)}")
    return Setting(typed=typed, corner=name, process=entry["process"], vdd=float(entry["vdd"]), temp=value,
                   res=entry.get("res", "typ"), cap=entry.get("cap", "typ"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off corner, temperature and folder for make sparams")
    parser.add_argument("corner")
    parser.add_argument("temp", nargs="?", default="")
    parser.add_argument("--corners", default=str(CORNERS))
    args = parser.parse_args(argv)
    try:
        found = setting(args.corner, args.temp, args.corners)
    except CornerError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 2
    print(found.corner, found.temp_text, found.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())

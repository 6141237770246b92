# Corner's own temperature and supply
import sys
import tomllib
from pathlib import Path


def corners(config):
    data = tomllib.loads(Path(config).read_text())
    found = list(data.get("corner", []))
    include = data.get("include")
    if include:
        found += corners(include)
    return found


# Rows with an `at` sweep would otherwise add their sweep points to a run of one corner.
def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 benches/corner_point.py CONFIG CORNER")
    try:
        table = corners(argv[1])
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"corner_point: {argv[1]}: {error}")
    match = [c for c in table if c.get("name") == argv[2]]
    if len(match) != 1:
        sys.exit(f"corner_point: {len(match)} corners named {argv[2]} in {argv[1]}")
    corner = match[0]
    if "temp" not in corner or "vdd" not in corner:
        sys.exit(f"corner_point: corner {argv[2]} has no temp or no vdd")
    print(f"--at temp={corner['temp']} --at vdd={corner['vdd']}")


if __name__ == "__main__":
    main(sys.argv)

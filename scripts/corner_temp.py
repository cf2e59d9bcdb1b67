#!/usr/bin/env python3
"""Print one corner's temperature from a signoff configuration's own [[corner]] entries.

The steady bench runs at each corner's own temperature where a script picks
its corner: loop_period_hot would otherwise add a run at 125 C to each.
"""
import sys
import tomllib


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: corner_temp.py CONFIG CORNER")
    path, name = sys.argv[1:]
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    temps = [corner["temp"] for corner in corners if corner.get("name") == name]
    if len(temps) != 1:
        sys.exit(f"corner_temp.py: {path} has {len(temps)} corners named {name}, not one")
    print(temps[0])


if __name__ == "__main__":
    main()

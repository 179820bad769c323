"""Markdown table of each band's frequency at -40, 27 and 125 C from the tempco bench's runs."""

import json
import sys
from pathlib import Path


def table(folder, corners=("tt", "ss", "ff")):
    rows = ["| Corner | Band | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | Change cold (%) | Change hot (%) |",
            "|---|---|---|---|---|---|---|"]
    for corner in corners:
        path = Path(folder) / corner / "tempco.json"
        if not path.is_file():
            raise SystemExit(f"no tempco run at {path}")
        data = json.loads(path.read_text())
        if data.get("temps") != {"cold": -40, "room": 27, "hot": 125}:
            raise SystemExit(f"{path} was run at other temperatures: {data.get('temps')}")
        for band in sorted(data["mhz"], key=int):
            f = data["mhz"][band]
            rows.append(f"| {corner} | {band} | {f['cold']:.1f} | {f['room']:.1f} | {f['hot']:.1f} | "
                        f"{(f['cold'] / f['room'] - 1) * 100:+.1f} | {(f['hot'] / f['room'] - 1) * 100:+.1f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: tempco_table.py FOLDER (holding tt/, ss/, ff/ of the tempco bench)")
    print(table(sys.argv[1]))

"""Writes tests/cases/settling_<corner>.json from a model bench's parameters.json.

Keeps what the loop model's plant reads, so that the settling tests run on
measured blocks: python3 tests/cases/settling_parameters.py CORNER PARAMETERS_JSON SOURCE
"""

import json
import sys
from pathlib import Path

KEPT = ("corner", "vdd", "temp_c", "dco", "restart_residual", "detector_offset_s", "detector_window_s")


def main():
    corner, path, source = sys.argv[1:4]
    parameters = json.loads(Path(path).read_text())
    if parameters.get("corner") != corner:
        raise SystemExit(f"{path} holds corner {parameters.get('corner')!r}, not {corner}")
    kept = {key: parameters[key] for key in KEPT}
    kept["generated_by"] = f"{source}; copied by tests/cases/settling_parameters.py"
    target = Path(__file__).with_name(f"settling_{corner}.json")
    # one record a line
    lines = []
    for key, value in kept.items():
        if isinstance(value, list):
            records = ",\n  ".join(json.dumps(record) for record in value)
            lines.append(f"{json.dumps(key)}: [\n  {records}\n ]")
        else:
            lines.append(f"{json.dumps(key)}: {json.dumps(value)}")
    target.write_text("{\n " + ",\n ".join(lines) + "\n}\n")


if __name__ == "__main__":
    main()

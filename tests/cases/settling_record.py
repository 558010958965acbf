"""Writes tests/cases/settling_record.json from a settling run of the loop bench on behavioural blocks.

Keeps the record that the model restarts from (signs, phase errors and codes by
edge up to 32 edges past the last step), the lock flag set at each edge, the
run's arm edge and the bench's own figures of the run:
python3 tests/cases/settling_record.py LOOP_TXT PART_CYCLES SOURCE
"""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import measure, settling  # noqa: E402

VDD = 1.8


def main():
    path, part_cycles, source = sys.argv[1:4]
    signals = measure.read_wrdata(path)
    band, fine = loop.choose_codes(loop.behavioural_frequency)
    writes = loop.register_writes(band, fine + loop.FREQUENCY_STEP_LSB)
    # the behavioural run's supply, and its detector compares the reference pin itself
    figures = loop.settling_figures(signals, VDD, "ref", band, fine + loop.FREQUENCY_STEP_LSB, armed=True)
    record = loop.step_record(signals, VDD, "ref", writes)
    last = record.steps[-1][0] + settling.HORIZON
    pins = loop.edges(signals, "v(ref)", VDD)
    flag_time, flag = signals["v(lock)"]
    locks = np.interp(pins + loop.REFERENCE_PERIOD / 2, flag_time, flag) > VDD / 2
    kept = {
        "generated_by": f"{source}; kept by tests/cases/settling_record.py",
        "writes": record.writes,
        "steps": record.steps,
        "span": record.span,
        "signs": {str(k): v for k, v in record.signs.items() if k <= last},
        "errors": {str(k): v for k, v in record.errors.items() if k <= last},
        "codes": {str(k): v for k, v in record.codes.items() if k <= last},
        "locks": {str(k): int(lock) for k, lock in enumerate(locks, start=1) if k <= last},
        "arm_edge": loop.release_edge(writes) + int(part_cycles),
        "figures": {key: value for key, value in figures.items() if key.startswith(("recovery", "pull_in"))},
    }
    Path(__file__).with_name("settling_record.json").write_text(json.dumps(kept, indent=0) + "\n")


if __name__ == "__main__":
    main()

import json
import math
import re
import xml.etree.ElementTree as ElementTree

REFERENCE_HZ = 50e6


class BenchError(RuntimeError):
    pass


def reason(status):
    """Error reason from the status register: bits 7:6 while the error bit (5) is set, else 0."""
    return status >> 6 & 3 if status >> 5 & 1 else 0


def cooling_for(plant, band, fine, target_hz):
    """Cooling in degrees that brings band and fine down to target_hz, by bisection over 0 to 165 C."""
    def frequency(cooling):
        return plant.dco.frequency(band, fine, plant.temp_c - cooling)

    low, high = 0.0, 165.0
    if not frequency(high) < target_hz < frequency(low):
        raise BenchError(f"no cooling of 0 to {high:g} C brings band {band} fine {fine} to {target_hz:.4g} Hz")
    for _ in range(60):
        middle = (low + high) / 2
        if frequency(middle) > target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def narrowed(values, factor, temp_c):
    """The DCO records with each band's fine law compressed about code 128 by factor at temp_c alone."""
    centre = {(record["band"], record["temp_c"]): record["hz"] for record in values["dco"] if record["fine"] == 128}
    records = []
    for record in values["dco"]:
        if record["temp_c"] == temp_c:
            base = centre[(record["band"], record["temp_c"])]
            record = dict(record, hz=base * (record["hz"] / base) ** (1.0 / factor))
        records.append(record)
    return dict(values, dco=records)


def reach_gap(dco, temp_c, n, bands=32):
    """Relative distance from N times 50 MHz to the nearest band's fine range at temp_c.

    None where N lies beyond band 0 at fine 255 or band 31 at fine 0, which
    is the end of the range rather than a gap between bands.
    """
    target = n * REFERENCE_HZ
    spans = [(dco.frequency(band, 0, temp_c), dco.frequency(band, 255, temp_c)) for band in range(bands)]
    if target > spans[0][1] or target < spans[-1][0]:
        return None
    return min(0.0 if low <= target <= high else min(abs(target - low), abs(target - high)) / target
               for low, high in spans)


def slips(edges):
    """Cycle slips in a run of feedback edges given as (nearest reference edge, error) pairs.

    In lock each reference edge has exactly one feedback edge, so a slip is a
    step of the nearest edge other than one, either way.
    """
    count = 0
    for (before, _), (after, _) in zip(edges, edges[1:]):
        if after - before != 1:
            count += 1
    return count


def lock_window(cycles, n, phase_limit_s, frequency_limit):
    """Judges a window of cycles in lock against the plant's own figures.

    cycles holds, for each reference period, the DCO frequency in Hz that the
    plant ran at and the feedback edges that it gave. Returns a dictionary of
    figures and whether the window holds.
    """
    if not cycles:
        raise BenchError("empty lock window")
    # the edge of a reference edge can fall in the period before it, so the
    # count may differ from the cycles by one at the window's ends
    edges = [edge for cycle in cycles for edge in cycle["edges"]]
    slipped = slips(edges)
    peak = max((abs(error) for _, error in edges), default=math.inf)
    mean_hz = sum(cycle["hz"] for cycle in cycles) / len(cycles)
    error = mean_hz / (n * REFERENCE_HZ) - 1.0
    ok = (len(edges) >= len(cycles) - 1 and slipped == 0 and peak <= phase_limit_s
          and abs(error) <= frequency_limit)
    return {
        "ok": ok,
        "edges": len(edges),
        "slips": slipped,
        "peak_phase_ns": peak * 1e9,
        "mean_mhz": mean_hz / 1e6,
        "frequency_error_pct": error * 100.0,
    }


def band_steps(text):
    """Handover table of rtl/band_steps.svh as a list of 32 steps in fine LSBs."""
    steps = {}
    for band, step in re.findall(r"5'd(\d+)\s*:\s*band_step\s*=\s*8'd(\d+)\s*;", text):
        if int(band) in steps:
            raise BenchError(f"band step table: band {band} given twice")
        steps[int(band)] = int(step)
    if sorted(steps) != list(range(32)):
        raise BenchError("band step table: not one entry for each of bands 0 to 31")
    return [steps[band] for band in range(32)]


def handover_scales(cycles, dco, n, table, settle=80):
    """Learned step scale after each handover in lock against the plant's own step.

    cycles hold band, lock, temp_c and the calibration register (reg_rdata).
    The plant's step is the change of fine code that keeps N times the
    reference in the new band. A handover followed by another within settle
    cycles is not judged. Returns (band from, band to, learned, true, table
    entry) tuples.
    """
    scales = []
    changes = [i for i in range(1, len(cycles)) if cycles[i]["band"] != cycles[i - 1]["band"]]
    for number, i in enumerate(changes):
        end = changes[number + 1] if number + 1 < len(changes) else len(cycles)
        if end - i < settle or not cycles[i - 1]["lock"]:
            continue
        before, after = cycles[i - 1]["band"], cycles[i]["band"]
        target = n * REFERENCE_HZ
        temp_c = cycles[i]["temp_c"]
        step = abs(dco.code_for(target, after, temp_c) - dco.code_for(target, before, temp_c))
        entry = table[min(before, after)]
        learned = (cycles[end - 1]["reg_rdata"] >> 8) / 64.0
        scales.append((before, after, learned, step / entry, entry))
    return scales


def unknown_bits(text):
    """Bits of a logic value's binary text that are neither 0 nor 1."""
    if not text:
        raise BenchError("empty logic value")
    return sum(1 for bit in text if bit not in "01")


def read_results(path):
    """Test names with pass or fail from cocotb's JUnit results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"results file {path} unreadable: {error}") from None
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results file {path}: a test case without a name")
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        results[name] = "skip" if skipped else "fail" if failed else "pass"
    if not results:
        raise BenchError(f"results file {path} holds no test case")
    return results


def read_figures(path):
    """Figures that each case wrote, one JSON record a line, as {case: {name: value}}."""
    figures = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BenchError(f"figures file {path} unreadable: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            case = record.pop("case")
        except (ValueError, KeyError, AttributeError):
            raise BenchError(f"figures file {path}, line {number}: not a case record") from None
        figures.setdefault(case, {}).update(record)
    return figures


def summary(results, figures, expected):
    """Failures, passes and the reset test's unknown bits; every expected case must have run."""
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    reset = figures.get("reset", {}).get("unknown_bits")
    if not isinstance(reset, int) or reset < 0:
        raise BenchError("the reset test gave no count of unknown bits")
    failing = [name for name, result in results.items() if result != "pass"]
    return {
        "failures": len(failing),
        "passed": sum(1 for result in results.values() if result == "pass"),
        "reset_unknowns": reset,
        "failing": failing,
    }

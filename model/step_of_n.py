import json
import math
import sys

from model.rtl import RtlError
from model.sequencer import Target, relock_cycles

FIELDS = {
    "n_from": int,
    "n_to": int,
    "f_ref_hz": float,
    "fine_start": int,
    "fine_lock": int,
    "band": int,
    "fine_step_ppm": float,
    "band_spacing_pct": float,
    "capture_early_s": float,
    "capture_late_frac": float,
    "decimation": int,
}


class CaseError(Exception):
    pass


def read_case(path):
    try:
        with open(path) as handle:
            case = json.load(handle)
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CaseError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(case, dict):
        raise CaseError(f"{path}: expected an object")
    missing = sorted(set(FIELDS) - set(case))
    unknown = sorted(set(case) - set(FIELDS))
    if missing or unknown:
        raise CaseError(f"{path}: missing {missing}, unknown {unknown}")

    values = {}
    for name, kind in FIELDS.items():
        value = case[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CaseError(f"{path}: {name} must be a number")
        if kind is int and value != int(value):
            raise CaseError(f"{path}: {name} must be a whole number")
        if not math.isfinite(value):
            raise CaseError(f"{path}: {name} is not finite")
        values[name] = kind(value)

    for name in ("n_from", "n_to"):
        if not 6 <= values[name] <= 12:
            raise CaseError(f"{path}: {name} must lie from 6 to 12")
    for name in ("fine_start", "fine_lock"):
        if not 0 <= values[name] <= 1023:
            raise CaseError(f"{path}: {name} must lie from 0 to 1023")
    if not 0 <= values["band"] <= 31:
        raise CaseError(f"{path}: band must lie from 0 to 31")
    if not 1 <= values["decimation"] <= 8:
        raise CaseError(f"{path}: decimation must lie from 1 to 8")
    for name in ("f_ref_hz", "fine_step_ppm", "band_spacing_pct", "capture_early_s", "capture_late_frac"):
        if values[name] <= 0:
            raise CaseError(f"{path}: {name} must be positive")
    return values


def band_step(case):
    """Bands between the two entries, from the frequency ratio and the band spacing."""
    ratio = math.log(max(case["n_from"], case["n_to"]) / min(case["n_from"], case["n_to"]))
    return round(ratio / math.log1p(case["band_spacing_pct"] / 100))


def settling(case):
    target = Target(case["f_ref_hz"], case["n_to"], case["fine_step_ppm"] * 1e-6,
                    case["capture_early_s"], case["capture_late_frac"])
    return relock_cycles(target, case["fine_start"], case["fine_lock"], decimation=case["decimation"],
                         band_step=band_step(case))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.step_of_n FILE.json", file=sys.stderr)
        return 2
    try:
        case = read_case(argv[0])
    except CaseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        result = settling(case)
    except RtlError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settling_cycles = {result.cycles}")
    print(f"settling_us = {result.cycles / case['f_ref_hz'] * 1e6:.3f}")
    print(f"fine_search = {int(result.searched)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

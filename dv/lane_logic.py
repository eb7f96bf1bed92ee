"""The logic from reset through calibration into PRBS7 data, for the lane: codes and what it sends."""

import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from dv import simulate, standins, stream
from romux import corners
from romux.calibration import CalibrationError

ROOT = Path(__file__).resolve().parent.parent
SEED = 7


@dataclass
class LaneLogic:
    code_up: int
    code_down: int
    failed: bool
    halves: list
    words: list


def run(curves, wake, deemph_code, temp_c, half_words, folder):
    """Codes reached, fail flag, data[15:0] in send order from the first after data starts, and the
    prbs module's 32-bit words for them (halves[2 n] and halves[2 n + 1] are word n)."""
    if not 0 <= deemph_code <= 31:
        raise CalibrationError(f"de-emphasis code {deemph_code} is outside 0 to 31")
    if half_words < 2:
        raise CalibrationError("at least one word must be recorded")
    folder = Path(folder).resolve()
    build = simulate.build(folder / "sim")
    curves_file = folder / "curves.json"
    curves_file.write_text(curves.to_json())
    parameters = {"curves": str(curves_file), "wake": simulate.wake_json(wake), "temp_c": temp_c,
                  "seed": SEED, "deemph_code": int(deemph_code), "half_words": int(half_words)}
    result = simulate.run_case(build, "lane", "lane", parameters, folder / "case")
    if result["failures"]:
        raise simulate.SimulationError("; ".join(result["failures"]))
    lane = result["lane"]
    logic = LaneLogic(lane["code_up"], lane["code_down"], bool(lane["failed"]), lane["halves"], lane["words"])
    if not logic.failed:
        if len(logic.halves) < half_words or stream.halves_of(logic.words) != logic.halves:
            raise simulate.SimulationError("recorded half-words do not match the prbs words")
        if stream.prbs7_errors(stream.bits_of(logic.halves, 16)):
            raise simulate.SimulationError("the recorded stream is not PRBS7")
        if lane["deemph"] != deemph_code:
            raise simulate.SimulationError(f"the driver has de-emphasis code {lane['deemph']}, not {deemph_code}")
    return logic


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--deemph", type=int, default=26, help="de-emphasis code")
    parser.add_argument("--half-words", type=int, default=48)
    parser.add_argument("--temp", type=float, help="temperature (default: the corner's)")
    parser.add_argument("--folder", help="run folder (default build/lane_logic/CORNER)")
    parser.add_argument("--json", help="write the result here (default: standard output)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "lane_logic" / args.corner)
    temp_c = corners.corner(args.corner)["temp"] if args.temp is None else args.temp
    try:
        logic = run(standins.impedance_curves(args.corner, folder), standins.clock_wake(args.corner, folder),
                    args.deemph, temp_c, args.half_words, folder)
    except (simulate.SimulationError, CalibrationError) as error:
        print(f"lane_logic: {error}", file=sys.stderr)
        return 1
    text = json.dumps(asdict(logic) | {"corner": args.corner}, indent=1)
    if args.json:
        Path(args.json).write_text(text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

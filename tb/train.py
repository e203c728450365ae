# ============================================================================
# tb/train.py : lane codes from the RTL trained on the link model
# ============================================================================
import argparse
import json
import os
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
WORDS = 4000

sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))


class TrainingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# cocotb side
# ----------------------------------------------------------------------------

try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:

    @cocotb.test()
    async def train_burst(dut):
        from fanburst import link, loop, model, prbs
        from harness import Harness
        import numpy as np

        setting = json.loads(os.environ["FANBURST_TRAIN"])
        char = model.load(setting["characterisation"])
        calibrate = setting["calibrate"]
        registers = {"channel": 0, "calibrate": int(calibrate), "cal_words": 1}
        if not calibrate:
            registers["ctle_table"] = [setting["ctle_code"]] * loop.CHANNELS

        harness = Harness(dut)
        outputs = await harness.start(registers)
        bits = np.r_[prbs.preamble(link.PREAMBLE_BITS), prbs.prbs7(4 * 127)]
        channel_link = link.Link(char, setting["channel"], outputs["ctle_code"], bits, seed=setting["seed"],
                                 repeat=link.PREAMBLE_BITS, phase0_s=setting["phase0_s"])
        for index in range(WORDS):
            codes = {key: outputs[key] for key in ("pi_d0", "pi_e0", "pi_d1", "pi_e1", "ctle_code")}
            data, edge = channel_link.word(codes)
            start = int(link.PATH_WORDS <= index < link.PATH_WORDS + link.START_HOLD)
            outputs = await harness.cycle(data, edge, start)
            if outputs["locked"] or outputs["timed_out"] or outputs["cal_failed"]:
                break

        result = {key: outputs[key] for key in ("ctle_code", "pi_d0", "pi_e0", "pi_d1", "pi_e1", "c")}
        result.update(locked=outputs["locked"], timed_out=outputs["timed_out"],
                      cal_failed=outputs["cal_failed"], words=index + 1,
                      data_phase_ui=channel_link.data_phase(codes), channel=setting["channel"])
        Path(setting["out"]).write_text(json.dumps(result, indent=2) + "\n")
        harness.check_twin()
        assert outputs["locked"], f"no lock after {index + 1} words: {result}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def train(characterisation, channel, out, calibrate=True, ctle_code=0, seed=1, build_dir=None,
          phase0_s=None):
    """Run one burst of the RTL on the link model and return the codes it
    ends with, also written to out as JSON. With phase0_s (the bench phase 0
    crossing after bit 0's launch) the codes apply to the transistor lane."""
    import simulate

    out = Path(out).resolve()
    build_dir = Path(build_dir or out.parent / "train_build")
    if out.exists():
        out.unlink()
    os.environ["FANBURST_TRAIN"] = json.dumps({
        "characterisation": str(Path(characterisation).resolve()), "channel": channel,
        "calibrate": bool(calibrate), "ctle_code": int(ctle_code), "seed": int(seed), "out": str(out),
        "phase0_s": None if phase0_s is None else float(phase0_s)})
    cases = simulate.run("train", build_dir, testcases=["train_burst"])
    if not out.exists():
        raise TrainingError(f"training wrote no codes: {cases}")
    result = json.loads(out.read_text())
    if not all(passed for _, passed, _ in cases):
        raise TrainingError(f"training did not lock: {result}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tb/train.py")
    parser.add_argument("characterisation", help="characterisation JSON (fanburst.model.to_json)")
    parser.add_argument("--channel", default="long")
    parser.add_argument("--out", required=True, help="JSON file for the codes")
    parser.add_argument("--no-calibrate", action="store_true", help="keep --ctle instead of calibrating")
    parser.add_argument("--ctle", type=int, default=0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--phase0", type=float, help="bench phase 0 crossing, s after bit 0's launch")
    args = parser.parse_args(argv)
    try:
        result = train(args.characterisation, args.channel, args.out, not args.no_calibrate,
                       args.ctle, args.seed, phase0_s=args.phase0)
    except Exception as error:
        print(f"training failed: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

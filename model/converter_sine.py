#!/usr/bin/env python3
"""Model codes on converter_sine's input, against a transistor run's codes."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slif import enob  # noqa: E402

from model import measure, pool, runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# 17 cycles in 128 samples from the negative peak, 0.78 V pp, read from sample 8 as
# post_converter.py reads the transistor run
STIMULUS = {"frequency": 17 * 200e6 / 128, "amplitude": 0.39, "phase": -90.0}
FIRST = 8
COUNT = 128


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="takes model/parameters/CORNER.json")
    parser.add_argument("--params", help="a model_params.json of a model bench run, in place of --corner")
    parser.add_argument("--transistor", help="sampled_codes.txt of a converter_sine run at the same corner")
    parser.add_argument("--out", help="where to write the 128 codes")
    args = parser.parse_args()

    # run the model
    path = Path(args.params) if args.params else ROOT / "model" / "parameters" / f"{args.corner}.json"
    params = pool.load_parameters(path)
    folder = ROOT / "build" / "model" / f"converter_sine_{args.corner}"
    executable = runner.compile_model(params, folder)
    codes, _ = runner.run_model(executable, folder, "converter_sine", mode="sine", reads=FIRST + COUNT,
                                **STIMULUS)
    codes = measure.record(codes, FIRST, COUNT)
    out = Path(args.out) if args.out else folder / "model_sampled_codes.txt"
    out.write_text("\n".join(map(str, codes)) + "\n")
    model_sndr = measure.record_sndr(codes, 17, STIMULUS['amplitude'])
    print(f"wrote {out}")
    print(f"model: SNDR {model_sndr:.2f} dB, ENOB {enob(model_sndr):.3f}")

    # compare sample by sample
    if args.transistor:
        transistor = measure.read_codes(args.transistor)
        result = measure.compare_codes(codes, transistor)
        transistor_sndr = measure.record_sndr(transistor, 17, STIMULUS['amplitude'])
        print(f"transistors: SNDR {transistor_sndr:.2f} dB, ENOB {enob(transistor_sndr):.3f}")
        print(f"{result['differing']} of {result['samples']} codes differ, by at most {result['max_difference']}, "
              f"{result['rms_difference']:.3f} rms and {result['mean_difference']:+.3f} on average")
        for index, (model_code, transistor_code) in enumerate(zip(codes, transistor)):
            if model_code != transistor_code:
                print(f"  sample {index}: model {model_code}, transistors {transistor_code}")


if __name__ == "__main__":
    main()

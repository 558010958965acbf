#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model import plant  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes model_tt.json from the model bench's parameters at tt")
    parser.add_argument("run", help="parameters.json from the run folder of the model bench at tt")
    parser.add_argument("--run-name", required=True, help="the run that wrote it: command, commit and DCO view")
    parser.add_argument("--out", default=str(HERE / "model_tt.json"))
    args = parser.parse_args(argv)

    try:
        parameters = json.loads(Path(args.run).read_text())
        plant.require(parameters, *plant.KEYS)
        if parameters["corner"] != "tt":
            raise plant.ParameterError(f"corner {parameters['corner']}, not tt")
        plant.Dco.from_parameters(parameters)
        plant.RestartResidual.from_parameters(parameters)
        plant.DcoNoise(parameters)
    except (OSError, ValueError) as error:
        print(f"make_model_tt: {args.run}: {error}", file=sys.stderr)
        return 1

    parameters["generated_by"] = (f"tests/cases/make_model_tt.py from parameters.json of {args.run_name}, "
                                  f"written there as: {parameters.get('generated_by')}")
    Path(args.out).write_text(json.dumps(parameters, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import os
import sys

import model
import datafile
from datafile import MeasureError

# The step has settled by 725 ns, so the run stops before the sine.
WHOLE_RUN = "tran 0.1n $&stop_time 0 0.05n"
STEP_RUN = "tran 0.1n 725n 0 0.05n"


def fail(message):
    print(f"side: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")

    try:
        lines = [*model.mode_lines(model.mode_from()), (WHOLE_RUN, STEP_RUN)]
        folder = model.run(model.write_deck("side", "benches/model_side.sp", lines))
        data = datafile.read("side.txt", ["out"], folder)
        datafile.report({"tau_ns": 1e9 * model.settling_constant(data["time"], data["out"])})
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------
# train_case.py: one training run under cocotb for the trainer
# ------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb

from benches.logic.harness import CYCLE_LIMIT, run_case


@cocotb.test()
async def train_case(dut):
    case = json.loads(Path(os.environ["LOGIC_CASE"]).read_text())
    trace = os.environ.get("LOGIC_TRACE")
    result, model = await run_case(dut, case["timing"], case["skews_ps"], case["preamble"], case.get("phase_ps", 0.0),
                                   case.get("strobe", True), CYCLE_LIMIT, record=bool(trace))
    if trace:
        Path(trace).write_text(json.dumps(model.trace) + "\n")
    if result is None:
        result = {"ended": False, "limit": CYCLE_LIMIT}
    else:
        result["ended"] = True
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result) + "\n")

# ------------------------------------------------------------------------------
# logic_reset.py    Reset test of the d_cosim wrapper in Icarus
# ------------------------------------------------------------------------------

import json
import os
import random

import cocotb
from cocotb.triggers import Timer

from logic_checks import unknown_bits

HALF_PS = 4000
OUTPUTS = ("codes_out", "control_out", "status_out")


def outputs(dut):
    return "".join(getattr(dut, name)._handle.get_signal_val_binstr() for name in OUTPUTS)


@cocotb.test()
async def reset_test(dut):
    rng = random.Random(int(os.environ.get("BULVANE_RESET_SEED", "1")))
    unknown = set()
    report = {"before_reset": [], "samples": 0, "width": 0}

    for preset_en in (0, 1):
        # straps known, the logic not yet reset
        straps = ((preset_en << 16) | (rng.randrange(16) << 12) | (rng.randrange(128) << 5)
                  | (rng.randrange(4) << 3) | rng.randrange(8))
        dut.loop_in.value = (0 << 22) | (0 << 21) | (1 << 20) | straps
        dut.register_in.value = 0
        await Timer(HALF_PS, unit="step")
        if preset_en == 0:
            # a check that sees no unknown before the first reset edge is
            # not looking at the outputs
            report["before_reset"] = unknown_bits(outputs(dut))

        # one edge with rst_n low
        dut.loop_in.value = (1 << 22) | (0 << 21) | (1 << 20) | straps
        await Timer(1, unit="step")
        text = outputs(dut)
        report["width"] = len(text)
        unknown.update(unknown_bits(text))
        report["samples"] += 1
        await Timer(HALF_PS - 1, unit="step")

        # free running with random decisions, monitor bits and register writes
        for _ in range(300):
            early = rng.randrange(2)
            write = rng.random() < 0.05
            register = (int(write) << 19) | (rng.randrange(8) << 16) | rng.randrange(1 << 16)
            dut.loop_in.value = (0 << 22) | (1 << 21) | (early << 20) | (rng.randrange(8) << 17) | straps
            dut.register_in.value = register
            await Timer(HALF_PS, unit="step")
            dut.loop_in.value = (1 << 22) | (1 << 21) | (early << 20) | (rng.randrange(8) << 17) | straps
            await Timer(1, unit="step")
            unknown.update(unknown_bits(outputs(dut)))
            report["samples"] += 1
            await Timer(HALF_PS - 1, unit="step")

    report["unknown"] = sorted(unknown)
    with open(os.environ["BULVANE_RESET_RESULT"], "w") as handle:
        json.dump(report, handle)

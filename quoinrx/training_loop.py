import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from quoinrx import logic_loop, logic_model
from quoinrx.logic_model import HALVES, SLICERS

LENGTH_MM = 20
SEED = 1
RESET_CYCLES = 8
# two searches of four steps, each of 32 settling cycles and 16 comparisons, take 384 cycles
SEARCH_CYCLES = 768


def parameters_path():
    return Path(os.environ["TRAINING_PARAMETERS"])


def rate_of(data):
    """The rate in GBd that the parameters were measured at, which must be given."""
    rate = data["rate"]
    if rate not in logic_loop.WORD_PERIOD_PS:
        raise ValueError(f"the parameters name a rate of {rate} GBd")
    return rate


def record(name, figures, errors):
    path = Path(os.environ["TRAINING_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() and path.stat().st_size else {}
    results[name] = {"passed": not errors, "errors": errors, "figures": figures}
    path.write_text(json.dumps(results, indent=1))
    assert not errors, "; ".join(errors)


@cocotb.test()
async def bias_search(dut):
    """cal_integrator alone on the model's L1, which reads the replica sweep without offset or noise, as
    the lane deck's replica has neither."""
    data = json.loads(parameters_path().read_text())
    rate = rate_of(data)
    errors = data["l1_input_mv"][str(rate)]
    period = logic_loop.WORD_PERIOD_PS[rate]
    Clock(dut.ck1, period, unit="ps").start()
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.l1.value = 0
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.ck1)
    await Timer(period // 4, unit="ps")
    dut.rst_n.value = 1
    dut.run.value = 1

    cycles = None
    for cycle in range(SEARCH_CYCLES):
        await RisingEdge(dut.ck1)
        await ReadOnly()
        if int(dut.done.value):
            cycles = cycle
            break
        code, chop = int(dut.code.value), int(dut.chop.value)
        await Timer(period // 4, unit="ps")
        dut.l1.value = logic_model.l1_reading(errors[code], chop)

    figures = {"bias_code": int(dut.code.value), "limit": int(dut.limit.value), "cycles": cycles}
    problems = []
    if cycles is None:
        problems.append(f"cal_integrator did not finish within {SEARCH_CYCLES} cycles")
    if figures["limit"]:
        problems.append(f"cal_integrator ended at a code limit, code {figures['bias_code']}")
    record("bias_search", figures, problems)


@cocotb.test()
async def train_model(dut):
    """rx_logic from reset to ready on this run's parameters, every slicer without mismatch and L1
    without offset or noise, as in the lane deck."""
    path = parameters_path()
    data = json.loads(path.read_text())
    corner, rate = data["corner"], rate_of(data)
    offsets = {(half, slicer): 0.0 for half in HALVES for slicer in SLICERS}
    # l1 reads the replica sweep as the bias search does. At tt the replica lies 0.9 mV under vref at
    # code 5, so the slicer noise on l1 would move the trained code off the lane's
    bench = logic_loop.Bench(dut, corner, LENGTH_MM, SEED, offsets=offsets, l1_offset=0.0, folder=path.parent,
                             l1_noise=False)
    await bench.start(rate)

    # at 8 GBd the bench clock runs at 4 GHz from reset, so the rate write is confirmed at once
    if rate != 16:
        await bench.write(logic_loop.RATE, 1)
        await bench.write(logic_loop.CLOCK_STABLE, 1)

    peak = bench.corner.chosen_peak(LENGTH_MM, rate)
    ready = await bench.train(rate, peak)
    if ready is not None:
        found = await bench.registers()
        bench.figures.update({"peak_code": peak, "bias_code": found["bias_code"], "level": found["level"]})
        bench.figures.update({f"code_{half}_{slicer}": found[f"code_{half}_{slicer}"]
                              for half in HALVES for slicer in SLICERS})
    record("train_model", bench.figures, bench.errors)

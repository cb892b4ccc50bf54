import json
import os
from collections import deque

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from quoinrx import logic_model, prbs
from quoinrx.logic_model import HALVES, PATTERN, SLICERS, SYMBOLS_PER_WORD

WORD_PERIOD_PS = {16: 1000, 8: 2000}
# a code registered at a ck1 edge first shapes the demux outputs driven two cycles later, and rx_word
# registers those one cycle after, so the loop from code register to word is three cycles, the pad to
# word latency of about 1.5 ns and a whole word of symbols
DEMUX_CYCLES = 2
READY_LIMIT_US = 5.0
TIMEOUT_CYCLES = 4160
SETTLED_CYCLES = 256
TRIM_BOUND = 2
LEVEL_BOUND = 1
CODE_BOUND = 3
BIAS_BOUND = 1
SIGMA_MV = logic_model.MISMATCH_SIGMA_MV

PEAKING = 0x00
RATE = 0x04
CLOCK_STABLE = 0x08
STATUS = 0x18
FLAG = 0x1C
BIAS_CODE = 0x20
LEVEL = 0x24
CODE = 0x60
TRIM = 0x80
UNKNOWN_ADDRESS = 0x2C
SLICER_OVERRIDE = 0x40
BIAS_OVERRIDE = 0x14
BIAS_STEP = 2
LEVEL_STEP = 4


def slicer_index(half, slicer):
    return 4 * HALVES.index(half) + SLICERS.index(slicer)


def from_register(value):
    """A signed code from its register form, {sign, magnitude} with sign 1 positive."""
    return logic_model.signed_code((value >> 6) & 1, value & 0x3F)


class Bench:
    """rx_logic driven each cycle by the model's slicers and L1 at one corner and channel."""

    def __init__(self, dut, corner, length, seed, offsets=None, l1_offset=None, folder=logic_model.CASES,
                 l1_noise=True):
        self.dut = dut
        self.corner = logic_model.load(corner, folder)
        self.length = length
        self.receiver = logic_model.Receiver(self.corner, length, seed, offsets, l1_offset, l1_noise)
        self.clock_rate = 16
        self.driver = None
        self.symbol = 0
        self.snapshots = deque(maxlen=DEMUX_CYCLES + 1)
        self.records = []
        self.released_ps = None
        self.errors = []
        self.figures = {}

    def period(self):
        return WORD_PERIOD_PS[self.clock_rate]

    def clock(self, rate):
        """Start ck1 at the word clock of the given rate, as the platform would switch it."""
        if self.driver is not None:
            self.driver.stop()
        self.clock_rate = rate
        self.driver = Clock(self.dut.ck1, self.period(), unit="ps")
        self.driver.start()

    def outputs(self):
        # level and step are nets inside rx_logic, read through the hierarchy
        dut = self.dut
        codes = {}
        for half in HALVES:
            for slicer in SLICERS:
                sign = int(getattr(dut, f"{half}_{slicer}_sign").value)
                magnitude = int(getattr(dut, f"{half}_{slicer}_magnitude").value)
                codes[(half, slicer)] = logic_model.signed_code(sign, magnitude)
        return {"codes": codes, "peaking": int(dut.peaking.value), "rate": int(dut.rate.value),
                "bias_code": int(dut.bias_code.value), "trim": int(dut.trim.value), "chop": int(dut.chop.value),
                "ready": int(dut.ready.value), "flag": int(dut.flag.value), "level": int(dut.level.value),
                "step": int(dut.step.value)}

    async def loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ck1)
            await ReadOnly()
            time_ps = cocotb.utils.get_sim_time("ps")
            if int(dut.rst_n.value) == 0:
                self.snapshots.clear()
                await Timer(self.period() // 4, unit="ps")
                continue
            state = self.outputs()
            state["time_ps"] = time_ps
            self.records.append(state)
            self.snapshots.append(state)
            await Timer(self.period() // 4, unit="ps")
            if len(self.snapshots) <= DEMUX_CYCLES:
                continue
            applied = self.snapshots[0]
            rate = 16 if applied["rate"] == 0 else 8
            msb, lsb, error = self.receiver.decide(self.symbol, applied["codes"], applied["peaking"], self.clock_rate,
                                                   applied["trim"])
            self.check_symbols(state, msb, lsb)
            self.symbol += SYMBOLS_PER_WORD
            groups = logic_model.pack_halves(msb, lsb, error)
            dut.half_a.value = groups[0]
            dut.half_b.value = groups[1]
            dut.l1.value = self.l1(rate, applied)
            await Timer(self.period() // 2, unit="ps")
            dut.half_a.value = groups[2]
            dut.half_b.value = groups[3]

    def l1(self, rate, applied):
        """L1's decision at the rate that the register sets. A training at 8 GBd holds the replica's figures
        at 8 GBd alone, and runs a few cycles at rate 0 before its rate write, when cal_integrator is idle
        and L1 is held low."""
        if rate in self.corner.l1_input:
            return self.receiver.l1(rate, applied["bias_code"], applied["chop"])
        if applied["step"] == BIAS_STEP:
            raise logic_model.ModelError(f"cal_integrator read L1 at {rate} GBd, where the model has no replica sweep")
        return 0

    def check_symbols(self, state, msb, lsb):
        """Symbol errors of the words fed while ready, against the pattern sent."""
        if not state["ready"] or state["trim"]:
            return
        index = (self.symbol + np.arange(SYMBOLS_PER_WORD)) % PATTERN.size
        received = [prbs.GRAY_LEVEL[(int(m), int(l))] for m, l in zip(msb, lsb)]
        self.figures["symbols_checked"] = self.figures.get("symbols_checked", 0) + SYMBOLS_PER_WORD
        self.figures["symbol_errors"] = self.figures.get("symbol_errors", 0) + int(np.sum(received != PATTERN[index]))

    async def start(self, rate=16):
        dut = self.dut
        dut.rst_n.value = 0
        dut.half_a.value = 0
        dut.half_b.value = 0
        dut.l1.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.clock(rate)
        cocotb.start_soon(self.loop())
        await self.reset(8)

    async def reset(self, cycles):
        await RisingEdge(self.dut.ck1)
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.ck1)
        await Timer(self.period() // 4, unit="ps")
        self.dut.rst_n.value = 1
        self.released_ps = cocotb.utils.get_sim_time("ps")
        self.records.clear()

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ck1)

    async def apb(self, address, data=None):
        """One APB transfer, a write where data is given, returning the read data and PSLVERR."""
        dut = self.dut
        await RisingEdge(dut.ck1)
        await Timer(self.period() // 4, unit="ps")
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.ck1)
        await Timer(self.period() // 4, unit="ps")
        dut.penable.value = 1
        await Timer(self.period() // 2, unit="ps")
        await ReadOnly()
        result = (int(dut.prdata.value), int(dut.pslverr.value))
        await RisingEdge(dut.ck1)
        await Timer(self.period() // 4, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return result

    async def write(self, address, data, refused=False):
        _, error = await self.apb(address, data)
        self.check(error == int(refused), f"write of {data} to 0x{address:02x} answered PSLVERR {error}")

    async def read(self, address):
        data, error = await self.apb(address)
        self.check(error == 0, f"read of 0x{address:02x} answered PSLVERR")
        return data

    async def until(self, name, value, limit):
        """Cycles until the named output takes value, or None within limit."""
        for count in range(limit):
            await RisingEdge(self.dut.ck1)
            await ReadOnly()
            if int(getattr(self.dut, name).value) == value:
                return count
        return None

    def check(self, passed, reason):
        if not passed:
            self.errors.append(reason)

    async def registers(self):
        """Every code, trim and the bias code and level, read over APB."""
        found = {"bias_code": await self.read(BIAS_CODE), "level": await self.read(LEVEL),
                 "flag": await self.read(FLAG), "status": await self.read(STATUS)}
        for half in HALVES:
            for slicer in SLICERS:
                index = slicer_index(half, slicer)
                found[f"code_{half}_{slicer}"] = from_register(await self.read(CODE + 4 * index))
                found[f"trim_{half}_{slicer}"] = from_register(await self.read(TRIM + 4 * index))
        return found

    async def train(self, rate=16, peak=None):
        """Write the model's peaking code, wait for ready and check the trained codes against the model."""
        peak = self.corner.chosen_peak(self.length, rate) if peak is None else peak
        await self.write(PEAKING, peak)
        waited = await self.until("ready", 1, TIMEOUT_CYCLES)
        if waited is None:
            found = await self.registers()
            self.check(False, f"ready never rose within {TIMEOUT_CYCLES} cycles, step {(found['status'] >> 8) & 7} "
                              f"failed, flag register 0x{found['flag']:x}, level {found['level']}, error codes "
                              f"{found['code_a_error']} and {found['code_b_error']}")
            return None
        ready_us = (cocotb.utils.get_sim_time("ps") - self.released_ps) * 1e-6
        self.figures["ready_us"] = round(ready_us, 4)
        if rate == 16:
            self.check(ready_us <= READY_LIMIT_US, f"ready after {ready_us:.3f} us, past {READY_LIMIT_US} us")
        await self.settle(rate, peak)
        return ready_us

    async def settle(self, rate, peak):
        """After ready, run the settled cycles and judge the codes, the level and the symbols."""
        start = len(self.records)
        self.figures.pop("symbol_errors", None)
        self.figures.pop("symbols_checked", None)
        await self.cycles(SETTLED_CYCLES)
        held = self.records[start:]
        self.check(all(record["ready"] for record in held), "ready fell after it rose")
        self.check(not any(record["flag"] for record in held), "the flag is raised")
        checked = self.figures.get("symbols_checked", 0)
        self.check(checked > 0 and self.figures.get("symbol_errors", 0) == 0,
                   f"{self.figures.get('symbol_errors', 0)} symbol errors in {checked} symbols after ready")
        found = await self.registers()
        self.judge(found, rate, peak)

    def judge(self, found, rate, peak):
        corner, receiver = self.corner, self.receiver
        ideal_bias = int(np.argmin(np.abs(corner.l1_input[rate])))
        self.figures["bias_code"] = found["bias_code"]
        self.check(abs(found["bias_code"] - ideal_bias) <= BIAS_BOUND,
                   f"bias code {found['bias_code']} against the model's {ideal_bias}")

        samples = corner.samples(self.length, rate, peak)
        medians = [float(np.median(samples[PATTERN == level])) for level in (-3, -1, 1, 3)]
        thresholds = {"low": (medians[0] + medians[1]) / 2, "mid": (medians[1] + medians[2]) / 2,
                      "high": (medians[2] + medians[3]) / 2}
        history = []
        for state in self.records:
            if state["step"] != LEVEL_STEP:
                history = [] if history and state["step"] < LEVEL_STEP else history
                continue
            history.append(state["level"])
        try:
            level = logic_model.level_mean(history)
        except logic_model.ModelError as problem:
            level = None
            self.check(False, f"the level cannot be judged: {problem}")
        self.figures["plus_three_median_mv"] = round(medians[3], 3)
        worst = {"trim": 0.0, "code": 0.0}
        for half in HALVES:
            for slicer in SLICERS:
                offset = receiver.offsets[(half, slicer)]
                trim = found[f"trim_{half}_{slicer}"]
                ideal = logic_model.ideal_trim(corner, offset)
                worst["trim"] = max(worst["trim"], abs(trim - ideal))
                self.check(abs(trim - ideal) <= TRIM_BOUND, f"trim {half} {slicer} {trim} against {ideal:.2f}")
                code = found[f"code_{half}_{slicer}"]
                ideal = logic_model.ideal_code(corner, thresholds.get(slicer, medians[3]), offset)
                worst["code"] = max(worst["code"], abs(code - ideal))
                self.check(abs(code - ideal) <= CODE_BOUND, f"code {half} {slicer} {code} against {ideal:.2f}")
                if slicer in thresholds:
                    continue
                ideal -= trim
                if level is None:
                    continue
                self.figures[f"level_error_{half}_lsb"] = round(level - ideal, 3)
                self.check(abs(level - ideal) <= LEVEL_BOUND,
                           f"level mean {level:.2f} against the +3 median at {ideal:.2f} for half {half}")
        self.figures["trim_error_worst"] = round(worst["trim"], 3)
        self.figures["code_error_worst"] = round(worst["code"], 3)

    def result(self):
        return {"passed": not self.errors, "errors": self.errors, "figures": self.figures}


def record(name, corner, bench):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS names no results file")
    results = json.loads(open(path).read()) if os.path.exists(path) and os.path.getsize(path) else {}
    results[name] = dict(bench.result(), corner=corner)
    with open(path, "w") as handle:
        json.dump(results, handle, indent=1)
    assert bench.result()["passed"], "; ".join(bench.errors)


async def trained(dut, name, corner, length, seed, **options):
    bench = Bench(dut, corner, length, seed, **options)
    await bench.start()
    await bench.train()
    record(name, corner, bench)


@cocotb.test()
async def train_20mm_tt(dut):
    await trained(dut, "train_20mm_tt", "tt", 20, 1)


@cocotb.test()
async def train_20mm_ss(dut):
    await trained(dut, "train_20mm_ss", "ss", 20, 2)


@cocotb.test()
async def train_20mm_ff(dut):
    await trained(dut, "train_20mm_ff", "ff", 20, 3)


@cocotb.test()
async def train_40mm_tt(dut):
    await trained(dut, "train_40mm_tt", "tt", 40, 4)


@cocotb.test()
async def l1_offset_plus3_tt(dut):
    await trained(dut, "l1_offset_plus3_tt", "tt", 20, 5, l1_offset=3 * SIGMA_MV)


@cocotb.test()
async def l1_offset_minus3_tt(dut):
    await trained(dut, "l1_offset_minus3_tt", "tt", 20, 6, l1_offset=-3 * SIGMA_MV)


@cocotb.test()
async def error_offset_minus3_ff(dut):
    offsets = {(half, "error"): -3 * SIGMA_MV for half in HALVES}
    await trained(dut, "error_offset_minus3_ff", "ff", 20, 7, offsets=offsets)


@cocotb.test()
async def untrainable_80mm_ss(dut):
    bench = Bench(dut, "ss", 80, 8)
    await bench.start()
    await bench.write(PEAKING, bench.corner.chosen_peak(80, 16))
    await bench.cycles(TIMEOUT_CYCLES + 256)
    tail = bench.records[-256:]
    bench.check(not any(record["ready"] for record in bench.records), "ready rose on the 80 mm channel")
    bench.check(all(record["flag"] for record in tail), "the flag is low at the end of the 80 mm run")
    status = await bench.read(STATUS)
    bench.check(status & 2 == 2, f"status 0x{status:x} shows no failed training")
    bench.figures["failed_step"] = (status >> 8) & 7
    record("untrainable_80mm_ss", "ss", bench)


@cocotb.test()
async def peaking_write_tt(dut):
    bench = Bench(dut, "tt", 20, 9)
    await bench.start()
    await bench.train()
    chosen = bench.corner.chosen_peak(20, 16)
    other = chosen + 1 if chosen < 7 else chosen - 1
    written = cocotb.utils.get_sim_time("ps")
    await bench.write(PEAKING, other)
    fell = await bench.until("ready", 0, 8)
    bench.check(fell is not None, "ready stayed high after the peaking write")
    trimmed = await bench.until("trim", 1, 64)
    bench.check(trimmed is not None, "the offset trim did not rerun after the peaking write")
    waited = await bench.until("ready", 1, TIMEOUT_CYCLES)
    bench.check(waited is not None, "ready did not rise again after the peaking write")
    if waited is not None:
        bench.figures["retrain_us"] = round((cocotb.utils.get_sim_time("ps") - written) * 1e-6, 4)
    if waited is not None:
        await bench.settle(16, other)
    record("peaking_write_tt", "tt", bench)


async def rate_change(dut, name, confirm_first):
    bench = Bench(dut, "tt", 20, 10 + int(confirm_first))
    await bench.start()
    await bench.train()
    codes = bench.records[-1]["codes"]
    bias = bench.records[-1]["bias_code"]
    if confirm_first:
        bench.clock(8)
        await bench.cycles(200)
        await bench.write(CLOCK_STABLE, 1)
        await bench.cycles(100)
        await bench.write(RATE, 1)
    else:
        await bench.write(RATE, 1)
        start = len(bench.records)
        await bench.cycles(200)
        bench.clock(8)
        await bench.cycles(300)
        held = bench.records[start + 2:]
        bench.check(not any(record["ready"] or record["trim"] for record in held),
                    "training ran or ready rose before the clock confirm")
        bench.check(all(record["codes"] == codes and record["bias_code"] == bias for record in held),
                    "a code moved before the clock confirm")
        await bench.write(CLOCK_STABLE, 1)
    await bench.write(PEAKING, bench.corner.chosen_peak(20, 8))
    waited = await bench.until("ready", 1, TIMEOUT_CYCLES)
    bench.check(waited is not None, "ready did not rise at 8 GBd")
    if waited is not None:
        await bench.settle(8, bench.corner.chosen_peak(20, 8))
    record(name, "tt", bench)


@cocotb.test()
async def rate_write_first_tt(dut):
    await rate_change(dut, "rate_write_first_tt", False)


@cocotb.test()
async def clock_confirm_first_tt(dut):
    await rate_change(dut, "clock_confirm_first_tt", True)


@cocotb.test()
async def reset_mid_training_tt(dut):
    bench = Bench(dut, "tt", 20, 12)
    await bench.start()
    await bench.write(PEAKING, bench.corner.chosen_peak(20, 16))
    trimmed = await bench.until("trim", 1, 1024)
    bench.check(trimmed is not None, "the offset trim never started")
    await bench.cycles(100)
    bench.dut.rst_n.value = 0
    await bench.cycles(2)
    await ReadOnly()
    state = bench.outputs()
    bench.check(state["ready"] == 0 and state["trim"] == 0 and state["flag"] == 0 and state["peaking"] == 0,
                "outputs not at their reset values during reset")
    await bench.reset(4)
    await bench.train()
    record("reset_mid_training_tt", "tt", bench)


@cocotb.test()
async def apb_errors_tt(dut):
    bench = Bench(dut, "tt", 20, 13)
    await bench.start()
    await bench.train()
    before = await bench.registers()
    peak = await bench.read(PEAKING)
    start = len(bench.records)
    await bench.write(UNKNOWN_ADDRESS, 5, refused=True)
    await bench.write(PEAKING, 8, refused=True)
    await bench.write(RATE, 2, refused=True)
    await bench.write(CODE, 0x7F, refused=True)
    await bench.write(SLICER_OVERRIDE, 128, refused=True)
    await bench.write(BIAS_OVERRIDE, 16, refused=True)
    await bench.cycles(16)
    after = await bench.registers()
    bench.check(await bench.read(PEAKING) == peak, "the peaking code moved after a refused write")
    changed = [key for key in before if key not in ("status",) and before[key] != after[key]]
    bench.check(not changed, f"registers moved after refused writes: {' '.join(changed)}")
    bench.check(all(record["ready"] for record in bench.records[start:]), "ready fell after a refused write")
    record("apb_errors_tt", "tt", bench)

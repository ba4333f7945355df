import dataclasses
import importlib
import json
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

PERIOD_PS = 6667
HALF_PS = 3333
SAMPLE_PS = 100
# count clock pulses sit at fixed places in their period; only their number matters to the counter
COUNT_PLACES_PS = (600, 1800, 3000, 4200, 5400)
COUNT_WIDTH_PS = 500
OUTPUTS = ("p", "code", "band", "icp", "hold", "hsel", "en", "pre_en", "trim", "lock", "lol", "cal_done", "cal_fail",
           "cal_incomplete")
# inner signals traced, each with its path below the logic's top
INTERNAL = {"gain": "gain", "state": "state", "shifted": "shifted", "foreground": "foreground",
            "trim_rail": "pump_trim.rail"}


def value(handle):
    return int(handle.value)


def reader(handle):
    """A bus's value as an integer, read from the simulator as one bit string.

    This goes past cocotb's value objects, which cost more than the loop model each cycle; it uses
    cocotb 2.1's handle underneath, so a new cocotb must be checked here. An unknown bit fails as
    int(handle.value) does.
    """
    raw = handle._handle

    def read():
        return int(raw.get_signal_val_binstr(), 2)

    return read


def trim_value(bits):
    """The trim port's eight bits as two's complement, -128 to 127."""
    return bits - 256 if bits >= 128 else bits


class Bench:
    def __init__(self, dut, model, blocks, seed):
        self.dut = dut
        self.model = model
        self.blocks = blocks
        self.synth = model.Synthesiser(blocks, seed=seed)
        self.writes = []
        self.cycle_index = 0
        self.drop = 0
        self.trace = {name: [] for name in OUTPUTS + ("sign", "reset_event", "phase_error_s", "vctrl_v", "frequency_hz",
                                                        "gain", "state", "shifted", "foreground", "edges",
                                                        "output_cycles", "trim_rail")}
        self.read_back = []
        self.marks = {}
        self.trim_field = "trim" in {item.name for item in dataclasses.fields(model.Drive)}
        self.readers = [(name, reader(getattr(dut, name))) for name in OUTPUTS]
        for name, path in INTERNAL.items():
            handle = dut
            for part in path.split("."):
                handle = getattr(handle, part)
            self.readers.append((name, reader(handle)))
        self.inputs = {}
        self.timers = {}

    def put(self, name, data):
        """Write an input only where it changes; a write of the same value would move nothing."""
        if self.inputs.get(name) != data:
            getattr(self.dut, name).value = data
            self.inputs[name] = data

    def wait(self, ps):
        timer = self.timers.get(ps)
        if timer is None:
            timer = self.timers[ps] = Timer(ps, unit="ps")
        return timer

    def idle_inputs(self):
        for name in ("we", "addr", "wdata", "sign", "reset_event", "count_clock", "prescaler"):
            self.put(name, 0)

    async def reset(self, cycles=4):
        put, wait = self.put, self.wait
        self.idle_inputs()
        put("rst_n", 0)
        put("reference", 0)
        await wait(HALF_PS)
        for _ in range(cycles):
            put("reference", 1)
            await wait(HALF_PS)
            put("reference", 0)
            await wait(PERIOD_PS - HALF_PS)
        # released just after a rising edge, so synchronously to ref
        put("reference", 1)
        await wait(SAMPLE_PS)
        put("rst_n", 1)
        await wait(HALF_PS - SAMPLE_PS)
        put("reference", 0)
        await wait(PERIOD_PS - HALF_PS)
        self.cycle_index = 0

    async def cycle(self):
        put, wait = self.put, self.wait
        put("reference", 1)
        await wait(SAMPLE_PS)
        read = {name: item() for name, item in self.readers}
        outputs = {name: read[name] for name in OUTPUTS}
        if self.writes:
            address, data = self.writes.pop(0)
            put("we", 1)
            put("addr", address)
            put("wdata", data)
        else:
            put("we", 0)
        drive = dict(p=outputs["p"], code=outputs["code"], band=outputs["band"], icp=outputs["icp"],
                     hold=bool(outputs["hold"]), hsel=outputs["hsel"], en=bool(outputs["en"]),
                     pre_en=bool(outputs["pre_en"]))
        if self.trim_field:
            drive["trim"] = trim_value(outputs["trim"])
        observation = self.synth.cycle(self.model.Drive(**drive))
        event = bool(observation.reset_event) and self.drop == 0
        self.drop = max(self.drop - 1, 0)

        edges = len(observation.count_edges_s)
        if edges > len(COUNT_PLACES_PS):
            raise RuntimeError(f"{edges} count edges in one period")
        now = SAMPLE_PS
        for place in COUNT_PLACES_PS[:edges]:
            await wait(place - now)
            put("count_clock", 1)
            await wait(COUNT_WIDTH_PS)
            put("count_clock", 0)
            now = place + COUNT_WIDTH_PS
        if now < HALF_PS:
            await wait(HALF_PS - now)
            now = HALF_PS
        put("reference", 0)
        put("sign", int(observation.sign))
        put("reset_event", int(event))
        put("prescaler", int(observation.prescaler_bits))
        await wait(PERIOD_PS - now)

        trace = self.trace
        for name in OUTPUTS:
            trace[name].append(outputs[name])
        trace["sign"].append(int(observation.sign))
        trace["reset_event"].append(int(event))
        trace["phase_error_s"].append(float(observation.phase_error_s))
        trace["vctrl_v"].append(float(observation.vctrl_v))
        trace["frequency_hz"].append(float(observation.frequency_hz))
        trace["output_cycles"].append(float(getattr(observation, "output_cycles", np.nan)))
        trace["edges"].append(edges)
        for name in INTERNAL:
            trace[name].append(read[name])
        self.cycle_index += 1
        return outputs

    async def run(self, cycles, until=None, then=0):
        """Run up to cycles periods, or until an output goes high (one name or a list, the first to rise) and then some more."""
        names = [until] if isinstance(until, str) else list(until or ())
        for index in range(cycles):
            outputs = await self.cycle()
            risen = [name for name in names if outputs[name]]
            if risen:
                for name in risen:
                    self.marks.setdefault(name, self.cycle_index - 1)
                for _ in range(then):
                    await self.cycle()
                return True
        return False

    def shift_band(self, band, hz, flat=False):
        """Move one band's tuning curve, as a drift of the oscillator would; flat leaves it no tuning range."""
        band = self.trace["band"][-1] if band is None else band
        vco_hz = np.array(self.synth.blocks.vco_hz, dtype=float)
        if flat:
            vco_hz[band] = self.synth.blocks.frequency(band, self.synth.blocks.hold_mid_v)
        vco_hz[band] += hz
        self.synth.blocks = dataclasses.replace(self.synth.blocks, vco_hz=vco_hz)
        return band



async def play(bench, steps, record):
    for step in steps:
        action = step["do"]
        if action == "reset":
            await bench.reset()
        elif action == "write":
            bench.writes.append((step["addr"], step["data"]))
            record.setdefault("writes", []).append([bench.cycle_index, step["addr"], step["data"]])
        elif action == "run":
            reached = await bench.run(step["cycles"], step.get("until"), step.get("then", 0))
            record.setdefault("runs", []).append([bench.cycle_index, step.get("until"), reached])
        elif action == "read":
            await read_addresses(bench, step["addr"])
        elif action == "shift_band":
            band = bench.shift_band(step.get("band"), step["hz"], step.get("flat", False))
            record.setdefault("shifts", []).append([bench.cycle_index, band, step["hz"]])
        elif action == "drop_events":
            bench.drop = step["cycles"]
        elif action == "mark":
            bench.marks[step["name"]] = bench.cycle_index
        else:
            raise ValueError(f"unknown step {action}")


async def read_addresses(bench, addresses):
    # rdata is registered, so it follows the address one period later
    dut = bench.dut
    for address in addresses:
        bench.put("addr", address)
        await bench.cycle()
        await bench.cycle()
        bench.read_back.append([address, value(dut.rdata), bench.cycle_index])


@cocotb.test()
async def cases(dut):
    config = json.loads(Path(os.environ["POLFRAC_COSIM_CONFIG"]).read_text())
    model = importlib.import_module(config.get("model", "polfrac.model"))
    folder = Path(config["folder"])
    summary = []
    for case in config["cases"]:
        started = time.process_time()
        blocks = model.Blocks.load(case.get("blocks", config["blocks"]))
        bench = Bench(dut, model, blocks, case.get("seed", config.get("seed", 1)))
        record = {"name": case["name"]}
        error = None
        try:
            await play(bench, case["steps"], record)
        except Exception as problem:
            error = f"{type(problem).__name__}: {problem}"
        record["error"] = error
        record["cycles"] = bench.cycle_index
        record["marks"] = bench.marks
        record["read_back"] = bench.read_back
        record["cpu_s"] = time.process_time() - started
        np.savez_compressed(folder / f"{case['name']}.npz", **{name: np.array(values) for name, values in bench.trace.items()})
        summary.append(record)
        (folder / "results.json").write_text(json.dumps(summary, indent=1))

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
OUTPUTS = ("p", "code", "band", "icp", "hold", "hsel", "en", "pre_en", "trim", "lock", "lol", "cal_done", "cal_fail")


def value(handle):
    return int(handle.value)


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

    def idle_inputs(self):
        dut = self.dut
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.sign.value = 0
        dut.reset_event.value = 0
        dut.count_clock.value = 0
        dut.prescaler.value = 0

    async def reset(self, cycles=4):
        dut = self.dut
        self.idle_inputs()
        dut.rst_n.value = 0
        dut.reference.value = 0
        await Timer(HALF_PS, unit="ps")
        for _ in range(cycles):
            dut.reference.value = 1
            await Timer(HALF_PS, unit="ps")
            dut.reference.value = 0
            await Timer(PERIOD_PS - HALF_PS, unit="ps")
        # released just after a rising edge, so synchronously to ref
        dut.reference.value = 1
        await Timer(SAMPLE_PS, unit="ps")
        dut.rst_n.value = 1
        await Timer(HALF_PS - SAMPLE_PS, unit="ps")
        dut.reference.value = 0
        await Timer(PERIOD_PS - HALF_PS, unit="ps")
        self.cycle_index = 0

    async def cycle(self):
        dut = self.dut
        dut.reference.value = 1
        await Timer(SAMPLE_PS, unit="ps")
        outputs = {name: value(getattr(dut, name)) for name in OUTPUTS}
        internal = {"gain": value(dut.gain), "state": value(dut.state), "shifted": value(dut.shifted),
                    "foreground": value(dut.foreground), "trim_rail": value(dut.pump_trim.rail)}
        if self.writes:
            address, data = self.writes.pop(0)
            dut.we.value, dut.addr.value, dut.wdata.value = 1, address, data
        else:
            dut.we.value = 0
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
            await Timer(place - now, unit="ps")
            dut.count_clock.value = 1
            await Timer(COUNT_WIDTH_PS, unit="ps")
            dut.count_clock.value = 0
            now = place + COUNT_WIDTH_PS
        if now < HALF_PS:
            await Timer(HALF_PS - now, unit="ps")
            now = HALF_PS
        dut.reference.value = 0
        dut.sign.value = int(observation.sign)
        dut.reset_event.value = int(event)
        dut.prescaler.value = int(observation.prescaler_bits)
        await Timer(PERIOD_PS - now, unit="ps")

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
        trace["gain"].append(internal["gain"])
        trace["state"].append(internal["state"])
        trace["shifted"].append(internal["shifted"])
        trace["foreground"].append(internal["foreground"])
        trace["trim_rail"].append(internal["trim_rail"])
        self.cycle_index += 1
        return outputs

    async def run(self, cycles, until=None, then=0):
        """Run up to cycles periods, or until an output goes high and then some more."""
        for index in range(cycles):
            outputs = await self.cycle()
            if until and outputs[until]:
                self.marks.setdefault(until, self.cycle_index - 1)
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
        dut.addr.value = address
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

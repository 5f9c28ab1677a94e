"""Loop model as the controller's plant"""

from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from fintank.model.edge import Controls, EdgeLoop

PERIOD_PS = 5000
OUTPUTS = ("band", "cp_code", "cp_en", "preset", "pd", "locked", "ready", "cal_fail", "reg_rdata")


def level(handle):
    """Integer value of a port, or None while any bit is x or z."""
    text = str(handle.value)
    if any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


def unknown_bits(dut):
    return sum(sum(bit not in "01" for bit in str(getattr(dut, name).value)) for name in OUTPUTS)


@dataclass
class Sample:
    cycle: int
    outputs: dict


@dataclass
class History:
    """Output values at every reference edge where one of them changed."""
    changes: list = field(default_factory=list)
    unknown_cycles: int = 0

    def first(self, name, value, after=0):
        """First cycle at or after `after` where output `name` holds `value`."""
        for sample in self.changes:
            if sample.cycle >= after and sample.outputs[name] == value:
                return sample.cycle
        return None

    def values(self, name, start, stop):
        """Every value of `name` held between two cycles."""
        held, found = None, set()
        for sample in self.changes:
            if sample.cycle <= start:
                held = sample.outputs[name]
                continue
            if sample.cycle >= stop:
                break
            found.add(sample.outputs[name])
        if held is not None:
            found.add(held)
        return found


class PlantDriver:
    """Runs the EdgeLoop one reference cycle at a time against the controller's outputs."""

    def __init__(self, dut, parameters, loop=None):
        self.dut = dut
        self.loop = loop or EdgeLoop(parameters)
        self.history = History()
        self.cycle = 0
        self.last = None
        self.model_error = None
        self.offsets = []
        self.window_fail_cycles = 0
        self.hold_vctrl = False

    def start(self):
        self.dut.fb.value = 0
        self.dut.window_fail.value = 0
        cocotb.start_soon(Clock(self.dut.ref, PERIOD_PS, unit="ps").start())
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref)
            await ReadOnly()
            now = round(get_sim_time(unit="ps"))
            self.cycle = now // PERIOD_PS
            outputs = {name: level(getattr(dut, name)) for name in OUTPUTS}
            if outputs != self.last:
                self.history.changes.append(Sample(self.cycle, outputs))
                self.last = outputs
            if any(value is None for value in outputs.values()):
                self.history.unknown_cycles += 1

            # Hold the controls of the edge before when an output is unknown
            controls = Controls(
                band=outputs["band"] if outputs["band"] is not None else 0,
                cp_code=outputs["cp_code"] if outputs["cp_code"] is not None else 0,
                cp_en=bool(outputs["cp_en"]) and not self.hold_vctrl,
                preset=outputs["preset"] if outputs["preset"] is not None else 0,
                pd=outputs["pd"] != 0,
            )
            try:
                events = self.loop.advance((self.cycle + 1) * PERIOD_PS * 1e-12, controls)
            except Exception as error:
                self.model_error = error
                raise
            self.offsets += [(self.cycle, record.offset_s) for record in events.cycles]
            self.window_fail_cycles += sum(value for _, value in events.window_fail)
            changes = [(time, dut.fb, value) for time, value in events.fb]
            changes += [(time, dut.window_fail, value) for time, value in events.window_fail]
            if changes:
                changes.sort(key=lambda change: change[0])
                cocotb.start_soon(self._play(now, changes))

    @staticmethod
    async def _play(now, changes):
        # An edge that rounds onto the reference edge is placed 1 ps after it, because the
        # controls were read in the read-only phase of that edge
        at = now
        for time, handle, value in changes:
            wanted = max(round(time * 1e12), at + 1)
            await Timer(wanted - at, unit="ps")
            at = wanted
            handle.value = value

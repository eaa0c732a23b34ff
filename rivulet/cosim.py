import json
import os
import sys
import tempfile
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from rivulet.model import Loop, Parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["synchroniser.sv", "reset_synchroniser.sv", "sequencer.sv", "edge_code.sv", "edge_calibration.sv", "registers.sv", "rivulet_logic.sv"]
TOPLEVEL = "rivulet_logic"
REQUEST = "RIVULET_COSIM"
REF_OK_TIMEOUT_S = 100e-9
COLD_START_LIMIT_S = 20e-6

CONTROL = 0x0
MANUAL = 0x1
STATUS = 0x2
SETTING = 0x3
HOLD_COUNT = 0x4
SETTLE_COUNT = 0x5
LOCK_COUNT = 0x6
LOSS_COUNT = 0x7
LOSS_EVENTS = 0x8
EVENTS = 0x9
BALANCE = 0xA
DUTY = 0xB
TABLE = 0xC
REFERENCE_CYCLES = 4
MACRO_FLAGS = ("vc_lo", "vc_hi", "s11", "s15", "s17", "ref_fast", "d_line", "d_front")


class Bench:
    def __init__(self, dut, loop, reference_hz):
        self.dut = dut
        self.loop = loop
        self.reference_hz = reference_hz
        self.time_s = 0.0
        self.quarters = 0
        self.trace = []
        self.calibrating_cycles = 0

    async def power_up(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        dut.ref_ok.value = 0
        for name in (*MACRO_FLAGS, "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(10, "ns")
        dut.rst_n.value = 1
        self.time_s += 10e-9

    def retime(self, loop, reference_hz):
        self.loop = loop
        self.reference_hz = reference_hz
        self.quarters = 0

    def change_rate(self, reference_hz):
        # the model keeps vctrl, the line and the PFD pairing, as when the host switches its divider in lock
        self.loop.reference_hz = reference_hz
        self.retime(self.loop, reference_hz)

    async def _wait(self, quarters):
        quarter_ps = 0.25e12 / self.reference_hz
        step = round((self.quarters + quarters) * quarter_ps) - round(self.quarters * quarter_ps)
        self.quarters += quarters
        await Timer(step, "ps")
        self.time_s += step * 1e-12

    def controls(self):
        dut = self.dut
        return dict(band=int(dut.band.value), trim=int(dut.trim.value), hold=int(dut.hold.value), wide=int(dut.wide.value),
                    balance=int(dut.balance.value), duty=int(dut.duty.value))

    # A cycle starts and ends a quarter period before the rising edge to keep changes of the
    # bus and of rst_n off the clock edges.
    async def cycle(self):
        dut = self.dut
        await self._wait(1)
        dut.clk_ref.value = 1
        await self._wait(2)

        # model cycle at the falling edge
        dut.clk_ref.value = 0
        dut.ref_ok.value = 1
        controls = self.controls()
        flags = self.loop.cycle(**controls)
        for name in MACRO_FLAGS:
            getattr(dut, name).value = int(flags[name])
        self.trace.append((self.time_s, controls, flags))
        self.calibrating_cycles += int(dut.calibrating.value)
        await self._wait(1)
        return flags

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until():
                return True
        return False

    async def idle(self, seconds):
        await Timer(round(seconds * 1e12), "ps")
        self.time_s += round(seconds * 1e12) * 1e-12
        self.quarters = 0

    async def stop(self, seconds):
        await self.idle(REF_OK_TIMEOUT_S)
        self.dut.ref_ok.value = 0
        await self.idle(max(seconds - REF_OK_TIMEOUT_S, 0.0))

    async def reset(self, cycles):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.run(4)
        dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.run(1)
        return int(self.dut.reg_rdata.value)

    async def peek(self, address):
        # read data is combinational, so a register reads back while the reference is stopped
        self.dut.reg_addr.value = address
        await self.idle(1e-9)
        return int(self.dut.reg_rdata.value)

    def locked(self):
        return int(self.dut.locked.value) == 1

    def failed(self):
        return int(self.dut.cal_fail.value) == 1

    def settled(self):
        return self.locked() or self.failed()

    async def search(self, limit_s):
        start_s = self.time_s
        self.calibrating_cycles = 0
        cycles = int(limit_s * self.reference_hz)
        await self.run(cycles, self.settled)
        calibration_cycles = self.calibrating_cycles / REFERENCE_CYCLES
        status = await self.read(STATUS)
        balance = await self.read(BALANCE)
        duty = await self.read(DUTY)
        events = await self.read(EVENTS)
        flags = self.trace[-1][2]
        return dict(
            locked=self.locked(),
            time_us=(self.time_s - start_s) * 1e6,
            calibration_cycles=calibration_cycles,
            band=int(self.dut.band.value),
            trim=int(self.dut.trim.value),
            cal_fail=self.failed(),
            too_slow=bool(status >> 6 & 1),
            rate_fail=bool(status >> 7 & 1),
            loss_events=await self.read(LOSS_EVENTS),
            balance=balance & 0x3F,
            duty=duty & 0x7F,
            balance_end=bool(events >> 3 & 1),
            duty_end=bool(events >> 4 & 1),
            front_error_ps=flags["front_error_s"] * 1e12,
            line_error_ps=flags["line_error_s"] * 1e12,
        )


def load_model(parameter_file, reference_hz):
    return Loop(Parameters.load(parameter_file), reference_hz)


@cocotb.test()
async def cold_start_case(dut):
    request = json.loads(os.environ[REQUEST])
    loop = load_model(request["parameter_file"], request["reference_hz"])
    bench = Bench(dut, loop, request["reference_hz"])
    await bench.power_up()
    result = await bench.search(request["limit_s"])
    Path(request["result"]).write_text(json.dumps(result))


def simulate(test_module, folder, environment=None, testcase=None):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / name for name in SOURCES],
        hdl_toplevel=TOPLEVEL,
        build_dir=folder / "build",
        timescale=("1ns", "1ps"),
        log_file=folder / "build.log",
    )
    results = folder / "results.xml"
    try:
        runner.test(
            test_module=test_module,
            hdl_toplevel=TOPLEVEL,
            build_dir=folder / "build",
            test_dir=folder,
            testcase=testcase,
            seed=1,
            extra_env=environment or {},
            results_xml=str(results),
            log_file=folder / "simulation.log",
        )
    except SystemExit as error:
        raise RuntimeError(f"Icarus run in {folder} ended with code {error.code}") from error
    if not results.is_file():
        raise RuntimeError(f"Icarus run in {folder} left no results")
    return results


def cold_start(parameter_file, reference_hz, limit_s=COLD_START_LIMIT_S, folder=None):
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise FileNotFoundError(parameter_file)
    with tempfile.TemporaryDirectory(prefix="cosim_", dir=folder) as scratch:
        result = Path(scratch) / "result.json"
        request = dict(parameter_file=str(parameter_file), reference_hz=float(reference_hz), limit_s=limit_s, result=str(result))
        simulate("rivulet.cosim", scratch, {REQUEST: json.dumps(request)}, testcase="cold_start_case")
        if not result.is_file():
            raise RuntimeError(f"cold start at {reference_hz / 1e6:g} MHz on {parameter_file.name} wrote no result")
        return json.loads(result.read_text())

import json
import os
from pathlib import Path

import cocotb

from rivulet.cosim import (
    CONTROL, HOLD_COUNT, LOCK_COUNT, LOSS_COUNT, LOSS_EVENTS, MANUAL, SETTING, SETTLE_COUNT, STATUS, TABLE,
    Bench, load_model,
)

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")
LOCK_LIMIT_S = 6e-6
FAILURE_LIMIT_S = 12e-6
RECORD = "RIVULET_CASE_RECORD"
DROOP_SCALES = (0.95, 1.05, 1.0)
DROOP_STEPS = 600
RESET_TABLE = (0x88, 0x88, 0x88, 0x88)


def parameter_file(corner):
    return ROOT / "model" / f"{corner}.json"


def record(name, **values):
    path = os.environ.get(RECORD)
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps(dict(case=name, **values)) + "\n")


def cell_delay(loop, vctrl, band):
    scale = loop.delay_scale
    loop.delay_scale = 1.0
    try:
        return loop.cell_delay(vctrl, band)
    finally:
        loop.delay_scale = scale


def window(loop):
    parameters = loop.p
    return parameters.vl, parameters.vh, parameters.vdd


def place_lock(loop, band, vctrl, reference_hz):
    # scale the line so that the band's lock point falls at vctrl
    loop.delay_scale = 1 / (16 * cell_delay(loop, vctrl, band) * reference_hz)


async def start(dut, corner, reference_hz):
    loop = load_model(parameter_file(corner), reference_hz)
    bench = Bench(dut, loop, reference_hz)
    await bench.power_up()
    return bench


async def check_lock(bench, name, limit_s=LOCK_LIMIT_S):
    result = await bench.search(limit_s)
    record(name, **result)
    assert result["locked"], f"no lock within {limit_s * 1e6:g} us: {result}"
    assert not result["cal_fail"]
    assert result["time_us"] <= limit_s * 1e6
    dut = bench.dut
    assert int(dut.wide.value) == 1 and int(dut.hold.value) == 0
    flags = bench.trace[-1][2]
    assert (flags["s11"], flags["s15"], flags["s17"]) == (1, 1, 0)
    entry = await bench.read(TABLE + result["band"] // 2)
    assert result["trim"] == entry >> 4 * (result["band"] % 2) & 0xF
    return result


async def check_failure(bench, name, too_slow):
    result = await bench.search(FAILURE_LIMIT_S)
    record(name, **result)
    assert result["cal_fail"], f"no calibration failure: {result}"
    assert not result["locked"]
    assert result["too_slow"] == too_slow
    assert int(bench.dut.hold.value) == 1
    assert not any(controls["wide"] for _, controls, _ in bench.trace)
    return result


def cold_start_case(corner, reference_hz):
    async def case(dut):
        bench = await start(dut, corner, reference_hz)
        await check_lock(bench, f"cold_start_{corner}_{reference_hz / 1e6:g}")

        # lock holds
        await bench.run(400)
        assert bench.locked()
        assert await bench.read(LOSS_EVENTS) == 0

    case.__name__ = case.__qualname__ = f"cold_start_{corner}_{reference_hz / 1e6:g}"
    return cocotb.test()(case)


for corner in CORNERS:
    for reference_hz in (150e6, 125e6):
        globals()[f"cold_start_{corner}_{reference_hz / 1e6:g}"] = cold_start_case(corner, reference_hz)


def unreachable_case(corner, too_slow):
    async def case(dut):
        loop = load_model(parameter_file(corner), 150e6)
        vl, vh, vdd = window(loop)
        if too_slow:
            reference_hz = 0.8 / (16 * cell_delay(loop, vl, 7))
            band = 7
        else:
            # between band 0 at vdd and at vh, so the line starts short of one period
            reference_hz = 2 / (16 * (cell_delay(loop, vdd, 0) + cell_delay(loop, vh, 0)))
            band = 0
        bench = await start(dut, corner, reference_hz)
        result = await check_failure(bench, case.__name__, too_slow)
        assert result["band"] == band

    case.__name__ = case.__qualname__ = f"unreachable_{'slow' if too_slow else 'fast'}_{corner}"
    return cocotb.test()(case)


for corner in CORNERS:
    for too_slow in (True, False):
        globals()[f"unreachable_{'slow' if too_slow else 'fast'}_{corner}"] = unreachable_case(corner, too_slow)


def doubled_case(corner, reference_hz):
    async def case(dut):
        bench = await start(dut, corner, reference_hz)
        await check_failure(bench, case.__name__, too_slow=False)

    case.__name__ = case.__qualname__ = f"doubled_{corner}_{reference_hz / 1e6:g}"
    return cocotb.test()(case)


for corner in CORNERS:
    for reference_hz in (250e6, 300e6):
        globals()[f"doubled_{corner}_{reference_hz / 1e6:g}"] = doubled_case(corner, reference_hz)


@cocotb.test()
async def droop_after_lock(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    loop = bench.loop
    vl, vh, vdd = window(loop)
    place_lock(loop, 0, vl + 5e-3, reference_hz)
    locked_scale = loop.delay_scale
    result = await check_lock(bench, "droop_after_lock")
    assert result["band"] == 0

    # supply and temperature ramps
    for target in DROOP_SCALES:
        start_scale = loop.delay_scale / locked_scale
        for step in range(1, DROOP_STEPS + 1):
            loop.delay_scale = locked_scale * (start_scale + (target - start_scale) * step / DROOP_STEPS)
            await bench.run(1)
            assert bench.locked(), f"lock lost at line scale {loop.delay_scale / locked_scale:.4f}"
    record("droop_after_lock_end", vctrl=bench.trace[-1][2]["vctrl"], scales=list(DROOP_SCALES))
    assert await bench.read(LOSS_EVENTS) == 0
    assert await bench.read(STATUS) >> 4 & 1 == 0


@cocotb.test()
async def lock_near_upper_slow(dut):
    reference_hz = 150e6
    bench = await start(dut, "slow", reference_hz)
    vl, vh, vdd = window(bench.loop)
    place_lock(bench.loop, 0, vh - 2e-3, reference_hz)
    result = await check_lock(bench, "lock_near_upper_slow")
    assert result["band"] == 0
    await bench.run(400)
    assert bench.locked()


@cocotb.test()
async def lock_near_lower_125(dut):
    reference_hz = 125e6
    bench = await start(dut, "tt", reference_hz)
    vl, vh, vdd = window(bench.loop)
    place_lock(bench.loop, 6, vl - 1e-3, reference_hz)
    result = await check_lock(bench, "lock_near_lower_125")
    assert result["band"] in (6, 7)
    await bench.run(400)
    assert bench.locked()
    assert await bench.read(LOSS_EVENTS) == 0


async def stop_and_return(dut, new_hz, name):
    bench = await start(dut, "tt", 150e6)
    await check_lock(bench, name + "_first")

    # stopped reference
    await bench.stop(200e-9)
    assert int(dut.locked.value) == 0 and int(dut.hold.value) == 1
    await bench.idle(800e-9)

    bench.retime(load_model(parameter_file("tt"), new_hz), new_hz)
    await check_lock(bench, name)


@cocotb.test()
async def stopped_reference(dut):
    await stop_and_return(dut, 150e6, "stopped_reference")


@cocotb.test()
async def stopped_reference_new_rate(dut):
    await stop_and_return(dut, 125e6, "stopped_reference_new_rate")


@cocotb.test()
async def reset_mid_search(dut):
    bench = await start(dut, "tt", 125e6)
    searching = await bench.run(int(LOCK_LIMIT_S * 125e6), lambda: int(dut.band.value) >= 2)
    assert searching and not bench.locked()

    await bench.reset(3)
    assert int(dut.hold.value) == 1 and int(dut.band.value) == 0 and int(dut.locked.value) == 0
    await check_lock(bench, "reset_mid_search")


@cocotb.test()
async def register_reset_values(dut):
    bench = await start(dut, "tt", 150e6)
    await bench.run(8)
    expected = {CONTROL: 0x01, MANUAL: 0x80, HOLD_COUNT: 2, SETTLE_COUNT: 12, LOCK_COUNT: 8, LOSS_COUNT: 4, LOSS_EVENTS: 0}
    for offset, byte in enumerate(RESET_TABLE):
        expected[TABLE + offset] = byte
    for address, value in expected.items():
        assert await bench.read(address) == value, f"register {address:#x}"

    # write and read back
    for address in (SETTLE_COUNT, LOCK_COUNT, TABLE + 3):
        await bench.write(address, 0xA5)
        assert await bench.read(address) == 0xA5, f"register {address:#x}"
    await bench.write(MANUAL, 0x5A)
    assert await bench.read(MANUAL) == 0x52


@cocotb.test()
async def manual_setting(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    automatic = await check_lock(bench, "manual_setting_search")
    code = automatic["trim"] << 4 | automatic["band"]

    # same setting by hand
    await bench.write(MANUAL, code)
    await bench.write(CONTROL, 0x07)
    await bench.run(4)
    assert not bench.locked()
    result = await check_lock(bench, "manual_setting")
    assert (result["band"], result["trim"]) == (automatic["band"], automatic["trim"])
    assert await bench.read(SETTING) == code

    # power down holds the line
    await bench.write(CONTROL, 0x00)
    await bench.run(8)
    assert int(dut.en.value) == 0 and int(dut.hold.value) == 1 and not bench.locked()

import json
import os
from pathlib import Path

import cocotb

from rivulet.cosim import (
    CONTROL, HOLD_COUNT, LOCK_COUNT, LOSS_COUNT, LOSS_EVENTS, MANUAL, SETTING, SETTLE_COUNT, STATUS, TABLE,
    Bench, load_model,
)
from rivulet.model import reset_trim_table

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")
LOCK_LIMIT_S = 6e-6
FAILURE_LIMIT_S = 12e-6
RECORD = "RIVULET_CASE_RECORD"
DROOP_STEPS = 600


def parameter_file(corner):
    return ROOT / "model" / f"{corner}.json"


def record(name, **values):
    path = os.environ.get(RECORD)
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps(dict(case=name, **values)) + "\n")


def cell_delay(loop, vctrl, band):
    return loop.parameters.cell_delay(vctrl, band)


def trip(loop, name):
    return loop.parameters.trip(name, "down")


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


async def check_failure(bench, name, too_slow, rate_fail=None):
    result = await bench.search(FAILURE_LIMIT_S)
    record(name, **result)
    assert result["cal_fail"], f"no calibration failure: {result}"
    assert not result["locked"]
    assert result["too_slow"] == too_slow
    if rate_fail is not None:
        assert result["rate_fail"] == rate_fail
    assert int(bench.dut.hold.value) == 1
    assert not any(controls["wide"] for _, controls, _ in bench.trace)
    return result


def case(name, body, *arguments):
    async def run(dut):
        await body(dut, name, *arguments)

    run.__name__ = run.__qualname__ = name
    globals()[name] = cocotb.test()(run)


async def cold_start(dut, name, corner, reference_hz):
    bench = await start(dut, corner, reference_hz)
    await check_lock(bench, name)

    # lock holds
    await bench.run(400)
    assert bench.locked()
    assert await bench.read(LOSS_EVENTS) == 0


async def unreachable(dut, name, corner, too_slow):
    loop = load_model(parameter_file(corner), 150e6)
    if too_slow:
        reference_hz = 0.9 / (16 * cell_delay(loop, trip(loop, "vl"), 7))
        band = 7
    else:
        # between band 0 at vdd and at vh, so the line starts short of one period
        fastest = cell_delay(loop, loop.parameters.vdd, 0)
        reference_hz = 2 / (16 * (fastest + cell_delay(loop, trip(loop, "vh"), 0)))
        band = 0
    bench = await start(dut, corner, reference_hz)
    result = await check_failure(bench, name, too_slow, False if too_slow else None)
    assert result["band"] == band


async def unreachable_scaled(dut, name, corner):
    # The line is slowed until 150 MHz lies between band 0 at vdd and at vh, so the search ends on
    # vc_hi while the reference period stays above the rate limit.
    reference_hz = 150e6
    bench = await start(dut, corner, reference_hz)
    loop = bench.loop
    fastest = cell_delay(loop, loop.parameters.vdd, 0)
    loop.delay_scale = 2 / (16 * (fastest + cell_delay(loop, trip(loop, "vh"), 0)) * reference_hz)
    result = await check_failure(bench, name, too_slow=False, rate_fail=False)
    assert result["band"] == 0


async def doubled(dut, name, corner, reference_hz):
    bench = await start(dut, corner, reference_hz)
    await check_failure(bench, name, too_slow=False, rate_fail=True)


for corner in CORNERS:
    for reference_hz in (150e6, 125e6):
        case(f"cold_start_{corner}_{reference_hz / 1e6:g}", cold_start, corner, reference_hz)
    for too_slow in (True, False):
        case(f"unreachable_{'slow' if too_slow else 'fast'}_{corner}", unreachable, corner, too_slow)
    case(f"unreachable_scaled_{corner}", unreachable_scaled, corner)
    for reference_hz in (250e6, 300e6):
        case(f"doubled_{corner}_{reference_hz / 1e6:g}", doubled, corner, reference_hz)


async def droop(bench, name, band, lock_vctrl, locked_scale):
    # The line is scaled until its lock point sits 20 mV inside vmin, then 20 mV inside vmax,
    # because the model holds no supply or temperature data of its own and any drift inside
    # the tracking range must keep lock.
    loop = bench.loop
    lock_delay = cell_delay(loop, lock_vctrl, band)
    ends = [lock_delay / cell_delay(loop, trip(loop, threshold) + margin, band) for threshold, margin in (("vmin", 20e-3), ("vmax", -20e-3))]
    lowest = highest = loop.vctrl
    for target in (*ends, 1.0):
        first = loop.delay_scale / locked_scale
        for step in range(1, DROOP_STEPS + 1):
            loop.delay_scale = locked_scale * (first + (target - first) * step / DROOP_STEPS)
            await bench.run(1)
            lowest, highest = min(lowest, loop.vctrl), max(highest, loop.vctrl)
            assert bench.locked(), f"lock lost at a line scale of {loop.delay_scale / locked_scale:.4f}"
    record(name + "_range", scale_low=ends[0], scale_high=ends[1], vctrl_low=lowest, vctrl_high=highest)
    assert lowest < trip(loop, "vl") - 0.05 and highest > trip(loop, "vh") + 0.05
    assert await bench.read(LOSS_EVENTS) == 0
    assert await bench.read(STATUS) >> 4 & 1 == 0


@cocotb.test()
async def droop_after_lock(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    lock_vctrl = trip(bench.loop, "vl") + 5e-3
    place_lock(bench.loop, 0, lock_vctrl, reference_hz)
    result = await check_lock(bench, "droop_after_lock")
    assert result["band"] == 0, "the search left band 0, whose lock point is 5 mV above vl"
    await droop(bench, "droop_after_lock", 0, lock_vctrl, bench.loop.delay_scale)


@cocotb.test()
async def droop_after_drift(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    loop = bench.loop
    middle = (trip(loop, "vl") + trip(loop, "vh")) / 2
    place_lock(loop, 0, middle, reference_hz)
    result = await check_lock(bench, "droop_after_drift")
    assert result["band"] == 0

    # drift in lock to 5 mV above vl
    lock_vctrl = trip(loop, "vl") + 5e-3
    first = loop.delay_scale
    target = 1 / (16 * cell_delay(loop, lock_vctrl, 0) * reference_hz)
    for step in range(1, DROOP_STEPS + 1):
        loop.delay_scale = first + (target - first) * step / DROOP_STEPS
        await bench.run(1)
        assert bench.locked()
    await bench.run(200)
    assert abs(loop.vctrl - lock_vctrl) < 2e-3
    await droop(bench, "droop_after_drift", 0, lock_vctrl, target)


@cocotb.test()
async def lock_near_upper_slow(dut):
    reference_hz = 150e6
    bench = await start(dut, "slow", reference_hz)
    place_lock(bench.loop, 0, trip(bench.loop, "vh") - 2e-3, reference_hz)
    result = await check_lock(bench, "lock_near_upper_slow")
    assert result["band"] == 0
    await bench.run(400)
    assert bench.locked()


@cocotb.test()
async def lock_near_lower_125(dut):
    reference_hz = 125e6
    bench = await start(dut, "tt", reference_hz)
    place_lock(bench.loop, 6, trip(bench.loop, "vl") - 1e-3, reference_hz)
    result = await check_lock(bench, "lock_near_lower_125")
    assert result["band"] in (6, 7)
    await bench.run(400)
    assert bench.locked()
    assert await bench.read(LOSS_EVENTS) == 0


@cocotb.test()
async def loss_and_relock(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    first = await check_lock(bench, "loss_and_relock_first")

    # a line step beyond the tracking range
    # The step leaves the locked band 5% short of the period even at its slowest, so vctrl runs out
    # below vmin. A step sized from the delay just below vmin instead lands in the flat foot of the
    # line's curve, where the loop can settle without crossing vmin.
    loop = bench.loop
    slowest = cell_delay(loop, float(loop.parameters.delay_control_v[0]), first["band"])
    loop.delay_scale = 0.95 / (16 * slowest * reference_hz)
    period = 1 / reference_hz
    assert any(16 * loop.delay_scale * cell_delay(loop, trip(loop, "vl"), band) >= period
               for band in range(first["band"] + 1, 8)), "no slower band covers the stepped line"
    lost = await bench.run(200, lambda: not bench.locked())
    assert lost
    await bench.run(8)
    assert await bench.read(LOSS_EVENTS) == 1
    assert await bench.read(STATUS) >> 4 & 1 == 1
    result = await check_lock(bench, "loss_and_relock")
    assert result["band"] > first["band"]

    # sticky bit cleared by writing 1
    await bench.write(STATUS, 0x10)
    assert await bench.read(STATUS) >> 4 & 1 == 0
    assert await bench.read(LOSS_EVENTS) == 1


@cocotb.test()
async def doubled_in_lock(dut):
    bench = await start(dut, "tt", 150e6)
    await check_lock(bench, "doubled_in_lock_first")

    # divider bypassed while locked
    bench.loop.reference_hz = 300e6
    bench.retime(bench.loop, 300e6)
    start_s = bench.time_s
    failed = await bench.run(int(FAILURE_LIMIT_S * 300e6), bench.failed)
    status = await bench.read(STATUS)
    record("doubled_in_lock", failed=failed, time_us=(bench.time_s - start_s) * 1e6, status=status)
    assert failed, "no calibration failure after the reference doubled in lock"
    assert status >> 7 & 1 == 1 and status >> 6 & 1 == 0
    assert not bench.locked() and int(dut.wide.value) == 0 and int(dut.hold.value) == 1

    # restart with the divider back
    bench.loop.reference_hz = 150e6
    bench.retime(bench.loop, 150e6)
    await bench.write(CONTROL, 0x03)
    await bench.run(8)
    status = await bench.read(STATUS)
    assert status >> 5 & 1 == 0 and status >> 7 & 1 == 0
    await check_lock(bench, "doubled_in_lock_restart")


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
    searching = await bench.run(int(LOCK_LIMIT_S * 125e6), lambda: int(dut.band.value) >= 1)
    assert searching and not bench.locked()

    await bench.reset(3)
    assert int(dut.hold.value) == 1 and int(dut.band.value) == 0 and int(dut.locked.value) == 0
    await check_lock(bench, "reset_mid_search")


@cocotb.test()
async def register_reset_values(dut):
    bench = await start(dut, "tt", 150e6)
    await bench.run(8)
    expected = {CONTROL: 0x01, MANUAL: 0x80, HOLD_COUNT: 2, SETTLE_COUNT: 12, LOCK_COUNT: 8, LOSS_COUNT: 4, LOSS_EVENTS: 0}

    # the typical-corner table of the model
    table = reset_trim_table()
    for offset in range(4):
        expected[TABLE + offset] = table[2 * offset + 1] << 4 | table[2 * offset]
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

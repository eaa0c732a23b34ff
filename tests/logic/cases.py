import copy
import json
import os
from pathlib import Path

import cocotb

from rivulet.cosim import (
    BALANCE, CONTROL, DUTY, EVENTS, HOLD_COUNT, LOCK_COUNT, LOSS_COUNT, LOSS_EVENTS, MANUAL, SETTING, SETTLE_COUNT, STATUS, TABLE,
    Bench, load_model,
)
from rivulet.model import (
    BALANCE_CODES, DUTY_CODES, Loop, closed_loop_bandwidth, duty_step, edge_errors, edge_null, lock_point, loop_gain, reset_edge_codes,
    reset_feed_forward_ratio, reset_trim_table,
)

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")
LOCK_LIMIT_S = 6e-6
FAILURE_LIMIT_S = 12e-6
RECORD = "RIVULET_CASE_RECORD"
DROOP_STEPS = 600
BANDWIDTH_HZ = (2e6, 5e6)
DRIFT, NEW_SEARCH, GAP = 1, 2, 4
SEARCH_TRIM = 15
LOGIC_CYCLE = 4
DUTY_CYCLES = (0.4975, 0.5025)
OVERRIDE = 0x80
RATIO = reset_feed_forward_ratio() << 3
TRACKING_STEPS = 3
TRACKING_CYCLES = 4000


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


def line_scale(loop, band, vctrl, reference_hz):
    return 1 / (16 * cell_delay(loop, vctrl, band) * reference_hz)


def place_lock(loop, band, vctrl, reference_hz):
    # scale the line so that the band's lock point falls at vctrl
    loop.delay_scale = line_scale(loop, band, vctrl, reference_hz)


def scaled_lock_point(loop, band, reference_hz):
    return lock_point(loop.parameters, band, reference_hz * loop.delay_scale)


def holds(loop, band, reference_hz):
    point = scaled_lock_point(loop, band, reference_hz)
    return point is not None and in_window(loop, point)


def in_window(loop, vctrl):
    return trip(loop, "vl") <= vctrl <= trip(loop, "vh")


def loop_bandwidth(loop, band, trim):
    gain = loop.delay_scale * loop_gain(loop.parameters, band, trim, loop.vctrl)
    return closed_loop_bandwidth(gain, loop.reference_hz)


async def drift_line(bench, target, steps=DROOP_STEPS):
    # move the line's scale in lock, slowly enough that the loop tracks it
    loop = bench.loop
    first = loop.delay_scale
    for step in range(1, steps + 1):
        loop.delay_scale = first + (target - first) * step / steps
        await bench.run(1)
        assert bench.locked(), f"lock lost at a line scale of {loop.delay_scale:.4f}"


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
    assert not result["balance_end"] and not result["duty_end"]
    return result


def edge_steps(loop):
    # one code's step as its own arbiter sees it
    edge = loop.parameters.edge_calibration
    return duty_step(loop.parameters, loop.reference_hz), edge["balance_step_s"] * (edge["front_cells"] + edge["line_cells"])


def residual_steps(loop):
    # Each arbiter's error moves with both codes, and each code may sit one step to either side of
    # its null, so the residual is held to one step of each code as that arbiter sees it.
    edge = loop.parameters.edge_calibration
    front_step, line_step = edge_steps(loop)
    return front_step + edge["balance_step_s"] * edge["front_cells"], line_step + front_step


def check_edges(bench, result):
    loop = bench.loop
    edge = loop.parameters.edge_calibration
    front, line = edge_errors(loop.parameters, result["balance"], result["duty"], loop.reference_hz, loop.duty_cycle)
    front_step, line_step = residual_steps(loop)
    assert abs(front - edge["front_offset_s"]) <= front_step * 1.001, f"front error {front * 1e12:.2f} ps at duty {result['duty']}"
    assert abs(line - edge["line_offset_s"]) <= line_step * 1.001, f"line error {line * 1e12:.2f} ps at balance {result['balance']}"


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


async def calibration(dut, name, corner, reference_hz, duty_cycle):
    bench = await start(dut, corner, reference_hz)
    bench.loop.duty_cycle = duty_cycle
    result = await bench.search(LOCK_LIMIT_S)
    null = edge_null(bench.loop.parameters, reference_hz, duty_cycle)
    record(name, null_balance=null[0], null_duty=null[1], **result)
    assert result["locked"] and not result["cal_fail"], f"no lock within {LOCK_LIMIT_S * 1e6:g} us: {result}"
    check_edges(bench, result)

    # the codes hold in lock
    await bench.run(400)
    assert bench.locked()
    check_edges(bench, bench.controls())


async def edge_unreachable(dut, name, corner, code, early):
    # The named error is pushed one step past the reach of its code, so the calibration must end on
    # that code's end with a failure and never declare lock.
    reference_hz = 150e6
    bench = await start(dut, corner, reference_hz)
    loop = bench.loop
    loop.parameters = copy.deepcopy(loop.parameters)
    edge = loop.parameters.edge_calibration
    front_step, line_step = edge_steps(loop)
    sign = 1 if early else -1
    balance, duty = edge_null(loop.parameters, reference_hz)
    if code == "balance":
        reach = (BALANCE_CODES - balance if early else balance + 1) * edge["balance_step_s"]
        edge["cell_fall_minus_rise_s"] -= sign * reach
    else:
        # A balance step moves the front as well, so the push goes one front step past the duty's end
        # as the front arbiter sees it with the balance a step off.
        reach = (DUTY_CODES - 1 - duty if early else duty) * front_step + residual_steps(loop)[0]
        edge["combiner_skew_s"] += sign * reach
    result = await bench.search(FAILURE_LIMIT_S)
    record(name, **result)
    assert result["cal_fail"] and not result["locked"], f"no calibration failure: {result}"
    assert not result["too_slow"] and not result["rate_fail"]
    assert int(bench.dut.hold.value) == 1
    assert not any(controls["wide"] for _, controls, _ in bench.trace)
    assert result[f"{code}_end"]
    assert result[code] == ((BALANCE_CODES if code == "balance" else DUTY_CODES) - 1 if early else 0)


for corner in CORNERS:
    for reference_hz in (150e6, 125e6):
        for duty_cycle in DUTY_CYCLES:
            case(f"calibration_{corner}_{reference_hz / 1e6:g}_{duty_cycle * 100:g}", calibration, corner, reference_hz, duty_cycle)
for code in ("balance", "duty"):
    for early in (True, False):
        case(f"edge_unreachable_{code}_{'early' if early else 'late'}", edge_unreachable, "tt", code, early)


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
    events = await bench.read(EVENTS)
    record(name + "_range", scale_low=ends[0], scale_high=ends[1], vctrl_low=lowest, vctrl_high=highest, events=events)
    assert lowest < trip(loop, "vl") - 0.05 and highest > trip(loop, "vh") + 0.05
    assert await bench.read(LOSS_EVENTS) == 0
    assert await bench.read(STATUS) >> 4 & 1 == 0
    assert events & DRIFT, "the lock point left the window and the drift bit stayed clear"
    assert not events & NEW_SEARCH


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
    target = line_scale(loop, 0, lock_vctrl, reference_hz)
    await drift_line(bench, target)
    await bench.run(200)
    assert abs(loop.vctrl - lock_vctrl) < 2e-3
    assert await bench.read(EVENTS) == 0
    await droop(bench, "droop_after_drift", 0, lock_vctrl, target)


def release_to_window(parameters, band, vctrl, reference_hz, limit):
    # reference cycles from the release of hold at the search trim until vc_hi clears
    loop = Loop(parameters, reference_hz)
    place_lock(loop, band, vctrl, reference_hz)
    loop.step(band, SEARCH_TRIM, hold=1, wide=0)
    for cycle in range(1, limit + 1):
        loop.step(band, SEARCH_TRIM, hold=0, wide=0)
        if not loop.high:
            return cycle
    return limit + 1


def upper_lock_point(parameters, band, reference_hz, settle_cycles):
    # The lock point is placed so near vh that vctrl, coming down from vdd, enters the window only
    # halfway through the second settling count. How near that is depends on the slope of the line
    # at vh, so it is found on the model.
    target = 3 * settle_cycles // 2
    low, high = parameters.trip("vl", "down"), parameters.trip("vh", "down")
    for _ in range(24):
        middle = (low + high) / 2
        if release_to_window(parameters, band, middle, reference_hz, 2 * settle_cycles) > target:
            high = middle
        else:
            low = middle
    return low


@cocotb.test()
async def lock_near_upper_slow(dut):
    reference_hz = 150e6
    bench = await start(dut, "slow", reference_hz)
    loop = bench.loop
    settle_cycles = LOGIC_CYCLE * await bench.read(SETTLE_COUNT)
    lock_vctrl = upper_lock_point(loop.parameters, 0, reference_hz, settle_cycles)
    place_lock(loop, 0, lock_vctrl, reference_hz)
    result = await check_lock(bench, "lock_near_upper_slow")
    record("lock_near_upper_slow_point", vctrl=lock_vctrl, below_vh_mv=(trip(loop, "vh") - lock_vctrl) * 1e3)
    assert result["band"] == 0

    # vc_hi outlasted the first settling count
    release = next(index for index, (_, controls, _) in enumerate(bench.trace) if index and not controls["hold"])
    assert bench.trace[release + settle_cycles][2]["vc_hi"], "vctrl entered the window within the first settling count"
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


def step_past_tracking(loop, band, reference_hz):
    # The line is slowed until the locked band's lock point lies midway between vmax and vdd. A step
    # the other way leaves nothing to relock in, because the line spans more delay from vl down to
    # vmin than from band 0 to band 7.
    target = (loop.parameters.trip("vmax", "up") + loop.parameters.vdd) / 2
    place_lock(loop, band, target, reference_hz)
    assert any(holds(loop, faster, reference_hz) for faster in range(band)), "no faster band holds the stepped line"


@cocotb.test()
async def loss_and_relock(dut):
    # 125 MHz, where the search passes band 0, leaves a faster band to relock in
    reference_hz = 125e6
    bench = await start(dut, "tt", reference_hz)
    first = await check_lock(bench, "loss_and_relock_first")

    # a line step beyond the tracking range
    loop = bench.loop
    step_past_tracking(loop, first["band"], reference_hz)
    lost = await bench.run(200, lambda: not bench.locked())
    assert lost
    await bench.run(8)
    assert await bench.read(LOSS_EVENTS) == 1
    assert await bench.read(STATUS) >> 4 & 1 == 1
    result = await check_lock(bench, "loss_and_relock")
    assert result["band"] < first["band"], "the search after the loss did not start again from band 0"

    # sticky bit cleared by writing 1
    await bench.write(STATUS, 0x10)
    assert await bench.read(STATUS) >> 4 & 1 == 0
    assert await bench.read(LOSS_EVENTS) == 1


@cocotb.test()
async def doubled_in_lock(dut):
    bench = await start(dut, "tt", 150e6)
    await check_lock(bench, "doubled_in_lock_first")

    # divider bypassed while locked
    bench.change_rate(300e6)
    start_s = bench.time_s
    failed = await bench.run(int(FAILURE_LIMIT_S * 300e6), bench.failed)
    status = await bench.read(STATUS)
    record("doubled_in_lock", failed=failed, time_us=(bench.time_s - start_s) * 1e6, status=status)
    assert failed, "no calibration failure after the reference doubled in lock"
    assert status >> 7 & 1 == 1 and status >> 6 & 1 == 0
    assert not bench.locked() and int(dut.wide.value) == 0 and int(dut.hold.value) == 1

    # restart with the divider back
    bench.change_rate(150e6)
    await bench.write(CONTROL, RATIO | 0x03)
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
    expected = {CONTROL: RATIO | 0x01, MANUAL: 0x80, HOLD_COUNT: 2, SETTLE_COUNT: 12, LOCK_COUNT: 8, LOSS_COUNT: 4, LOSS_EVENTS: 0, EVENTS: 0}

    # the typical-corner nulls of the model
    expected[BALANCE], expected[DUTY] = reset_edge_codes()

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
    await bench.write(BALANCE, OVERRIDE | 0x3F)
    await bench.run(8)
    assert await bench.read(BALANCE) == OVERRIDE | 0x3F
    await bench.write(DUTY, 0x15)
    assert await bench.read(DUTY) >> 7 == 0


@cocotb.test()
async def edge_override(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    await bench.run(16)
    balance, duty = 40, 20
    await bench.write(BALANCE, OVERRIDE | balance)
    await bench.write(DUTY, OVERRIDE | duty)
    result = await check_lock(bench, "edge_override")
    assert (result["balance"], result["duty"]) == (balance, duty)
    assert int(dut.balance.value) == balance and int(dut.duty.value) == duty

    # released codes calibrate after a restart
    await bench.write(BALANCE, 0)
    await bench.write(DUTY, 0)
    await bench.write(CONTROL, RATIO | 0x03)
    await bench.run(8)
    result = await check_lock(bench, "edge_override_released")
    check_edges(bench, result)


@cocotb.test()
async def edge_tracking(dut):
    # In lock the line's fall-minus-rise grows by three balance steps, and the balance code follows
    # with two agreeing windows a step, while lock holds.
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    first = await check_lock(bench, "edge_tracking_first")
    loop = bench.loop
    loop.parameters = copy.deepcopy(loop.parameters)
    edge = loop.parameters.edge_calibration
    start_value = edge["cell_fall_minus_rise_s"]
    for step in range(1, TRACKING_CYCLES + 1):
        edge["cell_fall_minus_rise_s"] = start_value + TRACKING_STEPS * edge["balance_step_s"] * min(step / (TRACKING_CYCLES / 2), 1)
        await bench.run(1)
        assert bench.locked()
    controls = bench.controls()
    record("edge_tracking", first_balance=first["balance"], balance=controls["balance"], duty=controls["duty"])
    assert first["balance"] - controls["balance"] >= TRACKING_STEPS - 1
    check_edges(bench, controls)
    assert await bench.read(LOSS_EVENTS) == 0


@cocotb.test()
async def manual_setting(dut):
    reference_hz = 150e6
    bench = await start(dut, "tt", reference_hz)
    automatic = await check_lock(bench, "manual_setting_search")
    code = automatic["trim"] << 4 | automatic["band"]

    # same setting by hand
    await bench.write(MANUAL, code)
    await bench.write(CONTROL, RATIO | 0x07)
    await bench.run(4)
    assert not bench.locked()
    result = await check_lock(bench, "manual_setting")
    assert (result["band"], result["trim"]) == (automatic["band"], automatic["trim"])
    assert await bench.read(SETTING) == code

    # power down holds the line
    await bench.write(CONTROL, RATIO)
    await bench.run(8)
    assert int(dut.en.value) == 0 and int(dut.hold.value) == 1 and not bench.locked()


async def follow_rate(bench, name, reference_hz, new_search):
    # A new search drops lock, so the time runs to the rising edge of locked that follows. Without
    # one the loop must hold lock for the whole limit.
    loop = bench.loop
    old_band = int(bench.dut.band.value)
    bench.change_rate(reference_hz)
    start_s = bench.time_s
    dropped = False
    relock_s = None
    pattern_breaks = 0
    for _ in range(int(LOCK_LIMIT_S * reference_hz)):
        flags = await bench.cycle()
        if not dropped:
            pattern_breaks += (flags["s11"], flags["s15"], flags["s17"]) != (1, 1, 0)
        if not bench.locked():
            dropped = True
        elif dropped:
            relock_s = bench.time_s
            break
    assert dropped == new_search, f"new search {dropped}, expected {new_search}"
    assert bench.locked(), f"no lock within {LOCK_LIMIT_S * 1e6:g} us of the change"
    assert not bench.failed()

    # lock holds at the new rate
    await bench.run(200)
    assert bench.locked()
    band = int(bench.dut.band.value)
    trim = int(bench.dut.trim.value)
    bandwidth = loop_bandwidth(loop, band, trim)
    events = await bench.read(EVENTS)
    loss_events = await bench.read(LOSS_EVENTS)
    record(name, relock_us=None if relock_s is None else (relock_s - start_s) * 1e6, break_cycles=pattern_breaks,
           old_band=old_band, band=band, trim=trim, vctrl=loop.vctrl, bandwidth_mhz=bandwidth / 1e6, events=events)
    assert in_window(loop, loop.vctrl), f"vctrl {loop.vctrl:.4f} V outside the search window"
    assert bool(events & NEW_SEARCH) == new_search
    assert loss_events == 0
    assert pattern_breaks > 0, "the change never broke the lock pattern"
    assert await bench.read(TABLE + band // 2) >> 4 * (band % 2) & 0xF == trim

    # the bandwidth last, so that a miss here means every other check passed
    assert BANDWIDTH_HZ[0] <= bandwidth <= BANDWIDTH_HZ[1], f"bandwidth {bandwidth / 1e6:.2f} MHz"


async def rate_change(dut, name, corner, old_hz, new_hz):
    bench = await start(dut, corner, old_hz)
    first = await check_lock(bench, name + "_first")

    # The comparator enters a window check with both flags clear, so the old band's lock point at
    # the new rate counts as outside only below vl's falling trip point or above vh's rising one.
    loop = bench.loop
    point = lock_point(loop.parameters, first["band"], new_hz)
    assert point is not None and trip(loop, "vmin") < point < trip(loop, "vmax")
    outside = point < trip(loop, "vl") or point > loop.parameters.trip("vh", "up")
    await follow_rate(bench, name, new_hz, outside)


def outside_target(model, band, old_hz, new_hz):
    # The lock point at the new rate goes midway between the search window and the tracking range,
    # unless that pulls the lock point at the old rate out of the window before the switch. Below vl
    # the line is steep, so there the target stops where the old rate's lock point meets the trip
    # point that clears vc_lo.
    parameters = model.parameters
    if new_hz < old_hz:
        middle = (parameters.trip("vmin", "up") + trip(model, "vl")) / 2
        edge = parameters.trip("vl", "up")
    else:
        middle = (parameters.trip("vh", "up") + trip(model, "vmax")) / 2
        edge = trip(model, "vh")
    place_lock(model, band, edge, old_hz)
    limit = scaled_lock_point(model, band, new_hz)
    if limit is None:
        return middle
    return max(middle, limit) if new_hz < old_hz else min(middle, limit)


async def rate_change_outside(dut, name, corner, old_hz, new_hz):
    # The line is scaled so that the locked band's lock point at the new rate falls between the
    # search window and the tracking range. The band comes from a cold start at the old rate with
    # its lock point placed 15 mV above vl, and the line then drifts in lock to that scale.
    model = load_model(parameter_file(corner), old_hz)
    parameters = model.parameters
    band = next(band for band in range(8) if (lock_point(parameters, band, old_hz) or 0) >= trip(model, "vl"))

    # a lock point above the window needs a faster band to relock in
    if new_hz > old_hz:
        band = max(band, 1)
    target = outside_target(model, band, old_hz, new_hz)
    if new_hz < old_hz:
        assert parameters.trip("vmin", "up") < target < trip(model, "vl")
    else:
        assert parameters.trip("vh", "up") < target < trip(model, "vmax")

    bench = await start(dut, corner, old_hz)
    place_lock(bench.loop, band, trip(model, "vl") + 15e-3, old_hz)
    first = await check_lock(bench, name + "_first")
    assert first["band"] == band
    await drift_line(bench, line_scale(bench.loop, band, target, new_hz))
    await bench.run(200)
    assert in_window(bench.loop, bench.loop.vctrl)
    assert await bench.read(EVENTS) == 0
    record(name + "_before", band=band, scale=bench.loop.delay_scale, vctrl=bench.loop.vctrl, target=target)
    await follow_rate(bench, name, new_hz, True)


for corner in CORNERS:
    for old_hz, new_hz in ((150e6, 125e6), (125e6, 150e6)):
        label = f"{corner}_{old_hz / 1e6:g}_{new_hz / 1e6:g}"
        case(f"rate_change_{label}", rate_change, corner, old_hz, new_hz)
        case(f"rate_change_outside_{label}", rate_change_outside, corner, old_hz, new_hz)


@cocotb.test()
async def reference_gap(dut):
    reference_hz = 125e6
    bench = await start(dut, "tt", reference_hz)
    first = await check_lock(bench, "reference_gap_first")

    # a loss to record
    loop = bench.loop
    step_past_tracking(loop, first["band"], reference_hz)
    assert await bench.run(200, lambda: not bench.locked())
    await check_lock(bench, "reference_gap_relock")

    # host settings
    settings = {MANUAL: 0x63, HOLD_COUNT: 3, SETTLE_COUNT: 14, LOCK_COUNT: 10, LOSS_COUNT: 5}
    for address, value in settings.items():
        await bench.write(address, value)
    kept = {**settings, LOSS_EVENTS: 1}

    # stopped reference
    await bench.stop(1e-6)
    assert int(dut.locked.value) == 0 and int(dut.hold.value) == 1
    for address, value in kept.items():
        assert await bench.peek(address) == value, f"register {address:#x} during the gap"

    bench.retime(loop, reference_hz)
    await bench.run(4)
    for address, value in kept.items():
        assert await bench.read(address) == value, f"register {address:#x} after the gap"
    assert await bench.read(STATUS) >> 4 & 1 == 1
    events = await bench.read(EVENTS)
    record("reference_gap", events=events)
    assert events == GAP
    await check_lock(bench, "reference_gap")

    # sticky bit cleared by writing 1
    await bench.write(EVENTS, GAP)
    assert await bench.read(EVENTS) == 0

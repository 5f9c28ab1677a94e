"""Controller tests on the loop model"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from fintank.model.parameters import LoopParameters
from plant import PERIOD_PS, PlantDriver, level, unknown_bits

PERIOD_S = PERIOD_PS * 1e-12
RESET_CYCLES = 4
POWER_UP_LIMIT = 9000
STOP_CYCLES = 300
COUNT_HZ_1024 = 3.125e6
TRIM_TARGET = 677
FIRST_COUNT_CYCLES = 240

# Register map
STATUS, BAND, TARGET_LOW, TARGET_HIGH, HALF_STEP = 0x1, 0x2, 0x5, 0x6, 0x7
LAST_COUNT_LOW, LAST_COUNT_HIGH = 0xE, 0xF
RETRY_WAIT_STATE, FAILED_STATE = 4, 14
RETRY_LIMIT = 2
PRESET_LOW, PRESET_HIGH = 1, 3


def parameters():
    return LoopParameters.from_json(Path(os.environ["FINTANK_LOGIC_PARAMETERS"]).read_text())


def write_result(**values):
    Path(os.environ["FINTANK_LOGIC_RESULT"]).write_text(json.dumps(values, indent=1))


def nearest_band(loop_parameters):
    target = loop_parameters.target_hz
    return min(range(8), key=lambda band: abs(loop_parameters.tuning.middle_hz[band] - target))


def expected_code(loop_parameters, band):
    """Pump code that the trim should pick from the tuning curve of this band."""
    low, middle, high = loop_parameters.taps_v
    tuning = loop_parameters.tuning
    above = tuning.middle_hz[band] > loop_parameters.target_hz
    side = low if above else high
    slope = abs(float(tuning.frequency(band, middle)) - float(tuning.frequency(band, side))) / COUNT_HZ_1024
    return min(range(16), key=lambda code: abs((8 + code) * slope - TRIM_TARGET))


async def reset(dut, cycles=RESET_CYCLES):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    await ClockCycles(dut.ref, cycles)
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1


async def read_register(dut, address):
    await RisingEdge(dut.ref)
    dut.reg_addr.value = address
    await ClockCycles(dut.ref, 2)
    await Timer(100, unit="ps")
    return level(dut.reg_rdata)


async def write_register(dut, address, value):
    await RisingEdge(dut.ref)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await RisingEdge(dut.ref)
    dut.reg_we.value = 0


async def run_until(dut, driver, condition, limit):
    """Clock until condition() holds or limit cycles have passed; return the cycles taken."""
    for taken in range(limit):
        await RisingEdge(dut.ref)
        await Timer(200, unit="ps")
        if condition():
            return taken
    return None


def settled(dut):
    return level(dut.ready) == 1 or level(dut.cal_fail) == 1


async def power_up(dut, loop_parameters, label, loop=None):
    """Reset, run to ready or cal_fail, and return the driver and cycle of reset release."""
    driver = PlantDriver(dut, loop_parameters, loop)
    driver.start()
    await reset(dut)
    release = driver.cycle + 1
    dut._log.info("%s: reset released at cycle %d", label, release)

    # Widen the search's half step when the case asks, before the start-up wait ends
    half_step = os.environ.get("FINTANK_LOGIC_HALF_STEP")
    if half_step is not None:
        await ClockCycles(dut.ref, 3)
        await write_register(dut, HALF_STEP, int(half_step))
        dut._log.info("%s: half_step set to %s counts", label, half_step)
    taken = await run_until(dut, driver, lambda: settled(dut), POWER_UP_LIMIT)
    if taken is None:
        dut._log.info("%s: neither ready nor cal_fail after %d cycles", label, POWER_UP_LIMIT)
    return driver, release


def lock_and_trim(driver, release):
    history = driver.history
    first_lock = history.first("locked", 1, release)
    ready = history.first("ready", 1, release)
    lock_time = (first_lock - release) * PERIOD_S if first_lock is not None else None
    trim_time = (ready - first_lock) * PERIOD_S if None not in (first_lock, ready) else None
    return first_lock, ready, lock_time, trim_time


async def check_power_up(dut, loop_parameters, label, loop=None):
    """Normal power-up: ready in the band nearest the target, code from the trim, no cal_fail."""
    driver, release = await power_up(dut, loop_parameters, label, loop)
    first_lock, ready_cycle, lock_time, trim_time = lock_and_trim(driver, release)
    band, code = level(dut.band), level(dut.cp_code)
    wanted_band = nearest_band(loop_parameters)
    wanted_code = expected_code(loop_parameters, wanted_band)

    # Stay locked and ready for a while
    steady = await run_until(dut, driver, lambda: level(dut.ready) != 1 or level(dut.locked) != 1, STOP_CYCLES)
    result = dict(lock_time_s=lock_time, trim_time_s=trim_time, band=band, cp_code=code,
                  ready=int(level(dut.ready) == 1), cal_fail=level(dut.cal_fail))
    write_result(**result)
    dut._log.info("%s: band %s (nearest %d), code %s (expected %d), lock %s us, trim %s us", label, band,
                  wanted_band, code, wanted_code,
                  None if lock_time is None else f"{lock_time * 1e6:.3f}",
                  None if trim_time is None else f"{trim_time * 1e6:.3f}")

    assert driver.model_error is None, f"model stopped: {driver.model_error}"
    assert ready_cycle is not None, "ready never asserted"
    assert level(dut.cal_fail) == 0, "cal_fail set"
    assert steady is None, "ready or locked dropped after the second lock"
    assert band == wanted_band, f"band {band}, nearest to the target is {wanted_band}"
    assert abs(code - wanted_code) <= 1, f"pump code {code}, the curve asks for {wanted_code}"
    assert driver.history.unknown_cycles == 0, "an output was unknown"
    return driver, release


@cocotb.test()
async def power_up_corner(dut):
    """Case 1 and the model bench's power-up"""
    loop_parameters = parameters()
    await check_power_up(dut, loop_parameters, f"power-up at {loop_parameters.corner}")


@cocotb.test()
async def unreachable(dut):
    """Case 2: no band reaches the target"""
    loop_parameters = parameters()
    driver = PlantDriver(dut, loop_parameters)
    driver.start()
    await reset(dut)

    # Move the target count when the case asks for it, once the reset synchroniser has released
    target = os.environ.get("FINTANK_LOGIC_TARGET_COUNT")
    if target is not None:
        await ClockCycles(dut.ref, 3)
        await write_register(dut, TARGET_LOW, int(target) & 0xFF)
        await write_register(dut, TARGET_HIGH, int(target) >> 8)
    await run_until(dut, driver, lambda: settled(dut), POWER_UP_LIMIT)
    flagged = level(dut.cal_fail) == 1
    retries = (await read_register(dut, BAND) >> 4) & 0x7
    write_result(cal_fail=int(flagged), band=level(dut.band), retries=retries)
    assert flagged, "cal_fail not set"

    # Stopped: outputs hold and the state reads FAILED
    before = dict(driver.last)
    await ClockCycles(dut.ref, STOP_CYCLES)
    status = await read_register(dut, STATUS)
    after = dict(driver.last)
    before.pop("reg_rdata"), after.pop("reg_rdata")
    dut._log.info("unreachable: cal_fail at band %s after %d retries, status 0x%02x", level(dut.band), retries, status)
    assert after == before, f"outputs moved after cal_fail: {before} to {after}"
    assert status >> 4 == FAILED_STATE, f"state {status >> 4}, not stopped"
    assert level(dut.ready) == 0 and level(dut.locked) == 0
    assert driver.history.unknown_cycles == 0 and unknown_bits(dut) == 0, "an output was unknown"


@cocotb.test()
async def last_bit_rejected(dut):
    """Case 3: the last search bit is rejected; the trim takes its side from its own count"""
    loop_parameters = parameters()
    band = nearest_band(loop_parameters)
    above = loop_parameters.tuning.middle_hz[band] > loop_parameters.target_hz
    wanted, other = (PRESET_LOW, PRESET_HIGH) if above else (PRESET_HIGH, PRESET_LOW)
    driver, release = await check_power_up(dut, loop_parameters, f"last bit rejected, band {band}")
    first_lock, ready_cycle, _, _ = lock_and_trim(driver, release)
    presets = driver.history.values("preset", first_lock, ready_cycle)
    dut._log.info("last bit rejected: band %d middle tap %s the target, presets in the trim %s", band,
                  "above" if above else "below", sorted(presets))
    assert band % 2 == 0, "the case does not reject the last bit"
    assert wanted in presets and other not in presets, f"trim used presets {sorted(presets)}"


@cocotb.test()
async def frequency_step(dut):
    """Case 4: the oscillator forced 20 MHz off after ready"""
    loop_parameters = parameters()
    driver, release = await check_power_up(dut, loop_parameters, "frequency step")
    # Hold vctrl, so that the loop cannot pull the oscillator back
    driver.hold_vctrl = True
    driver.loop.frequency_offset_hz = 20e6
    step = driver.cycle
    failures_before = driver.window_fail_cycles
    dropped = await run_until(dut, driver, lambda: level(dut.locked) != 1, 2000)
    after = [abs(offset) for cycle, offset in driver.offsets if cycle >= step and offset is not None]
    peak = max(after) if after else None
    write_result(dropped_after_cycles=dropped, peak_offset_s=peak)
    dut._log.info("frequency step: locked %s; largest fb offset after the step %s ps, %d window_fail rises",
                  "did not drop" if dropped is None else f"dropped after {dropped} cycles",
                  None if peak is None else f"{peak * 1e12:.0f}", driver.window_fail_cycles - failures_before)
    assert dropped is not None, f"locked held for 2000 cycles after the 20 MHz step at cycle {step}"


@cocotb.test()
async def reset_mid_search(dut):
    """Case 5: reset asserted during the band search"""
    loop_parameters = parameters()
    driver = PlantDriver(dut, loop_parameters)
    driver.start()
    await reset(dut)

    # Wait into the second search step
    await ClockCycles(dut.ref, 80 + 8 + 128 + 60)
    dut._log.info("reset mid-search at cycle %d, band %s", driver.cycle, level(dut.band))
    dut.rst_n.value = 0
    await ClockCycles(dut.ref, 3)
    await Timer(200, unit="ps")
    assert level(dut.pd) == 1 and level(dut.cp_en) == 0, "reset did not power down"
    await ClockCycles(dut.ref, 5)
    dut.rst_n.value = 1
    release = driver.cycle + 1

    taken = await run_until(dut, driver, lambda: settled(dut), POWER_UP_LIMIT)
    first_lock, ready_cycle, lock_time, trim_time = lock_and_trim(driver, release)
    write_result(ready=int(level(dut.ready) == 1), lock_time_s=lock_time)
    assert taken is not None and level(dut.ready) == 1, "not ready after the second release"
    assert level(dut.band) == nearest_band(loop_parameters)
    assert level(dut.cal_fail) == 0
    assert driver.history.unknown_cycles == 0, "an output was unknown"


@cocotb.test()
async def no_fb(dut):
    """Case 6: fb never toggles"""
    loop_parameters = parameters()
    driver = PlantDriver(dut, loop_parameters)
    driver.loop.fb_enabled = False
    driver.start()
    await reset(dut)
    taken = await run_until(dut, driver, lambda: settled(dut), POWER_UP_LIMIT)
    status = await read_register(dut, STATUS)
    write_result(cal_fail=level(dut.cal_fail), status=status)
    dut._log.info("no fb: %s, band %s, status 0x%02x", "stopped" if taken is not None else "still running",
                  level(dut.band), status)
    assert taken is not None, "no defined stop"
    assert level(dut.cal_fail) == 1 and status >> 4 == FAILED_STATE, "stopped without cal_fail"
    assert level(dut.ready) == 0
    assert driver.history.unknown_cycles == 0 and unknown_bits(dut) == 0, "an output was unknown"


@cocotb.test()
async def late_startup(dut):
    """Case 7: the first count sees the free-running divider"""
    loop_parameters = parameters()
    driver, release = await check_power_up(dut, loop_parameters,
                                           f"start-up of {loop_parameters.startup_s * 1e9:.0f} ns")
    retries = (await read_register(dut, BAND) >> 4) & 0x7

    # Bands in the order the search set them, up to the first lock
    first_lock = driver.history.first("locked", 1, release)
    bands = []
    for sample in driver.history.changes:
        if release <= sample.cycle < first_lock and sample.outputs["band"] not in bands[-1:]:
            bands.append(sample.outputs["band"])
    result = json.loads(Path(os.environ["FINTANK_LOGIC_RESULT"]).read_text())
    write_result(**result, retries=retries, bands=bands)
    dut._log.info("late start-up: %d retries, bands %s", retries, bands)
    assert retries >= 1, "no count was retried"


@cocotb.test()
async def startup_beyond_retries(dut):
    """Every count of the running check sees the free-running divider"""
    loop_parameters = parameters()
    driver = PlantDriver(dut, loop_parameters)
    driver.start()
    await reset(dut)
    taken = await run_until(dut, driver, lambda: settled(dut), POWER_UP_LIMIT)
    retries = (await read_register(dut, BAND) >> 4) & 0x7
    status = await read_register(dut, STATUS)
    write_result(cal_fail=level(dut.cal_fail), band=level(dut.band), retries=retries, state=status >> 4)
    dut._log.info("start-up of %.1f us: %s, band %s, %d retries, status 0x%02x", loop_parameters.startup_s * 1e6,
                  "stopped" if taken is not None else "still running", level(dut.band), retries, status)
    assert taken is not None and level(dut.cal_fail) == 1, "no cal_fail"
    assert status >> 4 == FAILED_STATE and retries == RETRY_LIMIT, "stopped before the last retry"
    assert level(dut.band) == 0, "the search ran on the free-running divider"
    assert driver.history.first("band", 4) is None, "a free-running count passed the running check"
    assert level(dut.ready) == 0
    assert driver.history.unknown_cycles == 0 and unknown_bits(dut) == 0, "an output was unknown"


@cocotb.test()
async def free_running_rejected(dut):
    """The first count reads the free-running divider and is retried"""
    loop_parameters = parameters()
    driver = PlantDriver(dut, loop_parameters)
    driver.start()
    await reset(dut)

    # Read the registers in the retry wait, after the first count and before the second
    await ClockCycles(dut.ref, FIRST_COUNT_CYCLES)
    retries = (await read_register(dut, BAND) >> 4) & 0x7
    count = await read_register(dut, LAST_COUNT_LOW) | (await read_register(dut, LAST_COUNT_HIGH) << 8)
    status = await read_register(dut, STATUS)
    expected = 2 * loop_parameters.divider.free_running_fb_hz * 128 / loop_parameters.ref_hz
    write_result(count=count, expected_count=expected, retries=retries, state=status >> 4)
    dut._log.info("free-running fb at %.1f MHz: first count %d (%.1f expected), %d retries, state %d",
                  loop_parameters.divider.free_running_fb_hz / 1e6, count, expected, retries, status >> 4)
    assert abs(count - expected) <= 1, f"count {count}, the divider gives {expected:.1f}"
    assert status >> 4 == RETRY_WAIT_STATE and retries == 1, "the free-running count was not retried"
    assert level(dut.band) == 0 and level(dut.cal_fail) == 0
    assert driver.history.unknown_cycles == 0, "an output was unknown"


@cocotb.test()
async def reset_outputs(dut):
    """Every output of pll_ctrl is 0 or 1 in and after reset"""
    dut.fb.value = 0
    dut.window_fail.value = 0
    cocotb.start_soon(Clock(dut.ref, PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    await Timer(100, unit="ps")
    in_reset = unknown_bits(dut)
    await ClockCycles(dut.ref, 3)
    await Timer(100, unit="ps")
    in_reset += unknown_bits(dut)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref, 10)
    await Timer(100, unit="ps")
    after = unknown_bits(dut)
    write_result(reset_unknown_outputs=in_reset + after)
    dut._log.info("reset: %d unknown output bits in reset, %d after release", in_reset, after)
    assert in_reset + after == 0

"""Controller bench on the loop model"""

import json
import os
import sys
from pathlib import Path

import numpy as np

# spice prints the bench's CPU time at exit, its Icarus runs under all children
from fintank import spice  # noqa: F401
from fintank.model.parameters import BANDS, CODES, Detector, Divider, Filter, LoopParameters, Pump, Tuning

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"


def corner_parameters(corner, shift_hz=0.0, startup_s=None, free_running_fb_hz=None):
    """LoopParameters of one corner of the typed-in set, with every band moved by shift_hz and the
    start-up time and free-running fb rate replaced when given."""
    data = json.loads(CORNERS.read_text())
    common, values = data["common"], data["corners"][corner]
    vdd = values["vdd"]
    middle_v = vdd / 2
    middle_hz = np.array(values["middle_hz"], dtype=float) + shift_hz
    if middle_hz.shape != (BANDS,):
        raise ValueError(f"corner {corner} has {middle_hz.size} middle-tap frequencies, not {BANDS}")

    # Curve of the band nearest the target, the others follow its shape
    target = 32 * 200e6
    nearest = int(np.argmin(abs(middle_hz - target)))
    vctrl = np.linspace(0.3, vdd - 0.3, 5)
    curve = middle_hz[nearest] + values["slope_hz_per_v"] * (vctrl - middle_v)

    currents = [common["pump_base_a"] + common["pump_step_a"] * code for code in range(CODES)]
    half = common["pump_mismatch"] / 2
    return LoopParameters(
        corner=corner,
        vdd=vdd,
        tuning=Tuning(middle_v=middle_v, middle_hz=list(middle_hz), curves={nearest: (list(vctrl), list(curve))}),
        pump=Pump(up_a=[current * (1 + half) for current in currents],
                  down_a=[current * (1 - half) for current in currents]),
        filter=Filter(r_ohm=common["r_ohm"], c1_f=common["c1_f"], c2_f=common["c2_f"], c_vctrl_f=values["c_vctrl_f"]),
        detector=Detector(reset_pulse_s=values["reset_pulse_s"], window_s=values["window_s"],
                          window_delay_s=values["window_delay_s"]),
        divider=Divider(delay_s=values["divider_delay_s"],
                        free_running_fb_hz=values["free_running_fb_hz"] if free_running_fb_hz is None
                        else free_running_fb_hz),
        startup_s=values["startup_s"] if startup_s is None else startup_s,
        taps_v=[vdd / 4, vdd / 2, 3 * vdd / 4],
    )


TARGET_HZ = 32 * 200e6
LATE_STARTUP_S = 1.2e-6
BAND_4_STARTUP_S = 2.0e-6
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "benches" / "cocotb"
TOP = "pll_ctrl"
MODULE = "test_pll_ctrl"

# Keep the model's linear algebra on one core
SINGLE_THREAD = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}


def band_middle(corner, band):
    return float(json.loads(CORNERS.read_text())["corners"][corner]["middle_hz"][band])


def corner_span(corner):
    return band_middle(corner, 0), band_middle(corner, BANDS - 1)


def cases():
    """(name, test function, parameters) of every case, in the order they run."""
    low, high = corner_span("tt")
    listed = [(f"power_up_{corner}", "power_up_corner", corner_parameters(corner)) for corner in ("tt", "slow", "fast")]
    # A target count of 230 is 5.75 GHz, below band 0 by more than half a band width
    listed += [
        ("unreachable_above", "unreachable", corner_parameters("tt", shift_hz=TARGET_HZ + 400e6 - low)),
        ("unreachable_below", "unreachable", corner_parameters("tt", shift_hz=TARGET_HZ - 400e6 - high)),
        ("unreachable_target", "unreachable", corner_parameters("tt"), {"FINTANK_LOGIC_TARGET_COUNT": "230"}),
        # Band 2 kept and band 3 rejected, with band 2's middle tap 1.5 counts above or 1 count below the target
        # Band 3 then lies 3.1 counts above the target in the second case, clear of the 2-count half step.
        ("last_bit_rejected_lock_below_middle", "last_bit_rejected",
         corner_parameters("tt", shift_hz=TARGET_HZ + 37.5e6 - band_middle("tt", 2))),
        ("last_bit_rejected_lock_above_middle", "last_bit_rejected",
         corner_parameters("tt", shift_hz=TARGET_HZ - 25e6 - band_middle("tt", 2))),
        ("frequency_step", "frequency_step", corner_parameters("tt")),
        ("reset_mid_search", "reset_mid_search", corner_parameters("tt")),
    ]
    listed += [(f"no_fb_{corner}", "no_fb", corner_parameters(corner)) for corner in ("tt", "slow", "fast")]

    # The first count sees each corner's free-running divider
    listed += [(f"late_startup_{corner}", "late_startup", corner_parameters(corner, startup_s=LATE_STARTUP_S))
               for corner in ("tt", "slow", "fast")]
    listed += [
        # 175 MHz counts exactly 224, which a low limit of the target minus 32 passes
        ("free_running_old_limit", "free_running_rejected",
         corner_parameters("fast", free_running_fb_hz=175e6, startup_s=LATE_STARTUP_S)),
        # A divider free-running at the target passes both limits, and only the band-4 count rejects it
        ("free_running_at_target", "late_startup",
         corner_parameters("tt", free_running_fb_hz=TARGET_HZ / 32, startup_s=BAND_4_STARTUP_S)),
        # The tank starts after the last retry
        ("startup_beyond_retries_fast", "startup_beyond_retries", corner_parameters("fast", startup_s=4e-6)),
        ("reset_outputs", "reset_outputs", corner_parameters("tt")),
    ]
    return listed


def work_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    return Path(signoff) / "logic" if signoff else ROOT / "build" / "logic"


def build(folder):
    """Compile the RTL for Icarus; raise when it can't."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    return runner


def run_case(runner, folder, name, testcase, parameters, environment=None):
    """Run one case in its own simulator; return (passed, result dictionary or None)."""
    from cocotb_tools.runner import get_results

    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    (case / "parameters.json").write_text(parameters.to_json())
    result, results_xml = case / "result.json", case / "results.xml"
    for stale in (result, results_xml):
        stale.unlink(missing_ok=True)

    # Put the test module and the project on the simulator's Python path
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=testcase, build_dir=folder / "sim_build", seed=1,
                    test_dir=case, results_xml=str(results_xml), log_file=case / "sim.log",
                    extra_env={"FINTANK_LOGIC_PARAMETERS": str(case / "parameters.json"),
                               "FINTANK_LOGIC_RESULT": str(result), **SINGLE_THREAD, **(environment or {})})
    except SystemExit as exit:
        print(f"logic: {name}: simulator exited with {exit.code}", flush=True)
    try:
        tests, failed = get_results(results_xml)
    except RuntimeError as error:
        print(f"logic: {name}: no results ({error})", flush=True)
        return False, None
    values = json.loads(result.read_text()) if result.exists() else None
    return tests == 1 and failed == 0, values


def run_power_up(parameters_path, folder=None, half_step=None):
    """Power up the controller on the loop model with these LoopParameters (a JSON file), with the
    search's half step written to its register first when half_step is given.

    Returns (lock_time_s, trim_time_s, band, cp_code, ready) from the case's result file. A time is None
    when that step was not reached.
    """
    parameters = LoopParameters.from_json(Path(parameters_path).read_text())
    folder = Path(folder) if folder else work_folder() / f"power_up_{parameters.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder)
    environment = {"FINTANK_LOGIC_HALF_STEP": str(int(half_step))} if half_step is not None else None
    passed, values = run_case(runner, folder, "case", "power_up_corner", parameters, environment)
    if values is None:
        raise RuntimeError(f"the power-up case left no result in {folder / 'case'}")
    return values["lock_time_s"], values["trim_time_s"], values["band"], values["cp_code"], values["ready"]


def describe(values):
    if not values:
        return ""
    shown = []
    for key, value in values.items():
        if key.endswith("offset_s") and value is not None:
            shown.append(f"{key[:-2]} {value * 1e12:.0f} ps")
        elif key.endswith("_s") and value is not None:
            shown.append(f"{key[:-2]} {value * 1e6:.3f} us")
        else:
            shown.append(f"{key} {value}")
    return ", ".join(shown)


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    listed = cases()
    print(f"logic: {len(listed)} cases on the loop model, work folder {folder}", flush=True)
    try:
        runner = build(folder)
    except Exception as error:
        print(f"logic: the RTL did not build for Icarus: {error}", flush=True)
        print(f"failures = {len(listed)}")
        return 1

    failures, results, ran = 0, {}, 0
    for index, (name, testcase, parameters, *environment) in enumerate(listed, 1):
        print(f"logic: case {index} of {len(listed)}, {name}", flush=True)
        passed, values = run_case(runner, folder, name, testcase, parameters, *environment)
        ran += values is not None
        results[name] = values
        failures += not passed
        print(f"logic: {name} {'passed' if passed else 'FAILED'}; {describe(values)}", flush=True)

    if not ran:
        print("logic: no case ran, so cocotb or the simulator could not run", flush=True)
        print(f"failures = {failures}")
        return 1

    # Figures
    unreachable = [name for name, testcase, *_ in listed if testcase == "unreachable"]
    flagged = all((results.get(name) or {}).get("cal_fail") == 1 for name in unreachable)
    print(f"failures = {failures}")
    print(f"calibration_failure_flagged = {int(flagged)}")
    reset = results.get("reset_outputs")
    if reset is not None:
        print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    typical = results.get("power_up_tt") or {}
    for key in ("lock_time", "trim_time"):
        if typical.get(f"{key}_s") is not None:
            print(f"{key}_us = {typical[f'{key}_s'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import decks  # noqa: E402
from measure import search  # noqa: E402
from measure.model import BITS  # noqa: E402
from measure.runlog import MeasureError, run_measure  # noqa: E402

CASES = decks.ROOT / "tests/cases"
PERIOD_US = 125.0
EDGE_US = 0.01
TRIM = [f"trim{bit}_bit" for bit in reversed(range(BITS))]
OUTPUTS = [*TRIM, "cal_bit", "latch_clk_bit", "done_bit"]
KEYS = {"about", "model", "sequence", "expect"}
REQUIRED = {"model": {"gain", "noise_gain", "tau_us", "lsb_uv", "offset_mv", "trip_mv"},
            "sequence": {"stop_us", "en_us", "ready_us"}, "expect": {"code", "done_cycles"}}
OPTIONAL = {"model": set(),
            "sequence": {"vdd", "hold_level", "hold_cycles", "clock_us", "en_tied", "recal_us", "period",
                         "drift_us", "drift_mv"},
            "expect": {"done_falls", "codes"}}
PERIODS = {"00", "01", "10", "11"}

# tau over the clock period at 8 kHz, which gives out 7.4 tau to settle in a cycle
SETTLING = 17.0 / 125.0

# clock rising edges from the first of a search to the rise of done, after en or a restart
SEARCH_CYCLES = 17


def load(path):
    try:
        case = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if set(case) != KEYS:
        raise MeasureError(f"{path}: a case holds exactly {', '.join(sorted(KEYS))}")
    for table, names in REQUIRED.items():
        if missing := sorted(names - set(case[table])):
            raise MeasureError(f"{path}: no value for {', '.join(missing)}")
        if unknown := sorted(set(case[table]) - names - OPTIONAL[table]):
            raise MeasureError(f"{path}: [{table}] does not take {', '.join(unknown)}")

    model, sequence, expect = case["model"], case["sequence"], case["expect"]
    if sequence.get("period", "00") not in PERIODS:
        raise MeasureError(f"{path}: period is one of {', '.join(sorted(PERIODS))}")
    if ("drift_us" in sequence) != ("drift_mv" in sequence):
        raise MeasureError(f"{path}: a step of the offset needs both drift_us and drift_mv")
    if sequence.get("en_tied") and sequence["en_us"]:
        raise MeasureError(f"{path}: en tied to the supply takes no en_us")
    if period(sequence) <= 0:
        raise MeasureError(f"{path}: clock_us must be positive")
    if model["tau_us"] > SETTLING * period(sequence) * (1 + 1e-9):
        raise MeasureError(f"{path}: tau_us must scale with clock_us, at most {SETTLING:.4g} of it")
    if "codes" in expect and len(expect["codes"]) != len(expect["done_cycles"]):
        raise MeasureError(f"{path}: codes names one code for each rise of done")
    for cycle in expect["done_cycles"]:
        start, end = (cycle - SEARCH_CYCLES - 0.5) * period(sequence), (cycle - 0.5) * period(sequence)
        if "drift_us" in sequence and start <= sequence["drift_us"] <= end:
            raise MeasureError(f"{path}: the offset steps inside the search that ends on cycle {cycle}")
    return case


def period(sequence):
    return sequence.get("clock_us", PERIOD_US)


def parameters(model):
    weights = [model["lsb_uv"] * 1e-6 * 2**bit for bit in range(BITS)]
    found = {"gain": model["gain"], "noise_gain": model["noise_gain"], "offset": model["offset_mv"] * 1e-3,
             "tau": model["tau_us"] * 1e-6, "trip": model["trip_mv"] * 1e-3}
    return found | {f"weight{bit}": weight for bit, weight in enumerate(weights)}, weights


def steps(toggles, stop):
    """PWL points of a level that starts low and toggles at the given times in us."""
    if sorted(toggles) != list(toggles) or any(time <= 0 or time >= stop for time in toggles):
        raise MeasureError(f"toggle times {toggles} must rise within the run")
    points, level = ["0 0"], 0
    for time in toggles:
        points += [f"{time}u {{{level}*vdd}}", f"{time + EDGE_US:.6g}u {{{1 - level}*vdd}}"]
        level = 1 - level
    return " ".join(points)


def clock(sequence):
    """PWL points of the clock, low for the first half of each cycle. Cycles named in hold
    lose their edges, so the clock stays at the level that hold_level names."""
    stop, held, cycle_us = sequence["stop_us"], sequence.get("hold_cycles", []), period(sequence)
    low = sequence.get("hold_level", "low") == "low"
    if held and (len(held) != 2 or held[0] > held[1] or held[0] < 1):
        raise MeasureError(f"hold_cycles {held} must name a first and a last cycle")
    toggles, cycle = [], 1
    while (cycle - 0.5) * cycle_us < stop:
        inside = held and held[0] <= cycle <= held[1]
        rise, fall = (cycle - 0.5) * cycle_us, cycle * cycle_us
        if not inside or not low and cycle == held[0]:
            toggles.append(rise)
        if fall < stop and (not inside or not low and cycle == held[1]):
            toggles.append(fall)
        cycle += 1
    return steps(toggles, stop)


def clock_source(sequence):
    """The clock's source: the same edges as a PULSE, or a PWL where cycles are held."""
    if sequence.get("hold_cycles"):
        return f"pwl({clock(sequence)})"
    cycle_us = period(sequence)
    return f"pulse(0 {{vdd}} {cycle_us / 2:.9g}u {EDGE_US}u {EDGE_US}u {cycle_us / 2 - EDGE_US:.9g}u {cycle_us:.9g}u)"


def level(name, toggles, stop):
    if not toggles:
        return f"v{name} {name}_source 0 0"
    return f"v{name} {name}_source 0 pwl({steps(toggles, stop)})"


def deck(case):
    found, _ = parameters(case["model"])
    sequence = case["sequence"]
    stop, cycle_us = sequence["stop_us"], period(sequence)
    setting = sequence.get("period", "00")
    if "drift_us" in sequence:
        time, step = sequence["drift_us"], sequence["drift_mv"]
        drift = f"vdrift drift 0 pwl(0 0 {time}u 0 {time + EDGE_US:.6g}u {step:.9g}m)"
    else:
        drift = "vdrift drift 0 0"

    # en tied high reaches the logic as the supply ramps
    if sequence.get("en_tied"):
        enable = ["renable vdd en 1k"]
    else:
        enable = [level("en", sequence["en_us"], stop), "renable en_source en 1k"]
    return [
        f".param vdd={sequence.get('vdd', 1.8)}",
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in found.items()),
        decks.deck("benches/model_loop.spice"),
        "vsupply vdd 0 pwl(0 0 20u {vdd})",
        "vreference vref_source 0 0.9",
        "rreference vref_source vref 100",
        "vshunt inp_source 0 0",
        "rinp inp_source inp 10",
        "rinn 0 inn 10",
        drift,
        *enable,
        level("ready", sequence["ready_us"], stop),
        "rready ready_source ready 1k",
        level("recal", sequence.get("recal_us", []), stop),
        "rrecal recal_source recal 1k",
        f"vperiod1 period1_source 0 {{{setting[0]}*vdd}}",
        "rperiod1 period1_source period1 1k",
        f"vperiod0 period0_source 0 {{{setting[1]}*vdd}}",
        "rperiod0 period0_source period0 1k",
        f"vclock clk_source 0 {clock_source(sequence)}",
        "rclock clk_source clk 1k",
        ".control",
        "set num_threads=1",
        "save v(out)",
        # at most 2 us a step, or a quarter of a faster clock's cycle
        f"tran {cycle_us / 250:.6g}u {stop}u 0 {min(2.0, cycle_us / 4):.6g}u",
        f"eprvcd clk_bit {' '.join(OUTPUTS)} > digital.vcd",
        ".endc",
    ]


def offsets(case):
    """The raw offset in V during the search that ends on each rise of done, and at the end."""
    model, sequence = case["model"], case["sequence"]
    base = model["offset_mv"] * 1e-3
    step = sequence.get("drift_mv", 0.0) * 1e-3
    at = sequence.get("drift_us", float("inf"))
    during = [base + step * (at < (cycle - 0.5) * period(sequence)) for cycle in case["expect"]["done_cycles"]]
    return during, base + step * (at < sequence["stop_us"])


def stated_misses(case):
    """Where the codes that a case states differ from those that the model's transfer gives."""
    expect, model, misses = case["expect"], case["model"], []
    _, weights = parameters(model)

    def transfer(offset):
        return search.predicted_code(weights, offset, model["trip_mv"] * 1e-3, model["noise_gain"])

    during, final = offsets(case)

    # a search that never completes leaves the code that reset sets
    predicted = transfer(final) if expect["done_cycles"] else 1 << BITS - 1
    if predicted != expect["code"]:
        misses.append(f"the case states code {expect['code']} where the transfer predicts {predicted}")
    for cycle, stated, offset in zip(expect["done_cycles"], expect.get("codes", []), during):
        if stated != transfer(offset):
            misses.append(f"the case states code {stated} on cycle {cycle} where the transfer predicts "
                          f"{transfer(offset)}")
    return misses


def judge(case, signals):
    """The ways in which a run missed its case, as short phrases."""
    expect = case["expect"]
    misses = stated_misses(case)
    if unknown := [name for name in OUTPUTS if search.unknown_times(signals[name])]:
        misses.append(f"unknown on {', '.join(unknown)}")
    try:
        code = search.final_code(signals, TRIM)
    except MeasureError as error:
        misses.append(str(error))
        code = None
    if code != expect["code"]:
        misses.append(f"code {code}, expected {expect['code']}")

    clock_rises = search.rises(signals["clk_bit"])
    done_rises = search.rises(signals["done_bit"])
    done = search.cycles(done_rises, clock_rises)
    if done != expect["done_cycles"]:
        misses.append(f"done rose on cycles {done}, expected {expect['done_cycles']}")
    falls = search.cycles(search.falls(signals["done_bit"]), clock_rises)
    if "done_falls" in expect and falls != expect["done_falls"]:
        misses.append(f"done fell on cycles {falls}, expected {expect['done_falls']}")
    if "codes" in expect:
        try:
            codes = [search.code_at(signals, TRIM, time) for time in done_rises]
        except MeasureError as error:
            codes = str(error)
        if codes != expect["codes"]:
            misses.append(f"codes at the rises of done {codes}, expected {expect['codes']}")
    return code, done, falls, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or decks.ROOT / "build/search")
    paths = sorted(CASES.glob("*.toml"))
    if not paths:
        raise MeasureError(f"no case in {CASES}")
    failures = 0
    for path in paths:
        case = load(path)
        place = folder / path.stem
        decks.link_logic(place)
        decks.run(place, "search", f"search case {path.stem}", deck(case), minutes=10)
        code, done, falls, misses = judge(case, search.read_vcd(place / "digital.vcd"))
        failures += bool(misses)
        verdict = "miss: " + "; ".join(misses) if misses else "pass"
        print(f"case {path.stem}: code {code}, done rose on cycles {done} and fell on {falls}, {verdict}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    run_measure(main, "search bench", (decks.SimulationError,))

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


def load(path):
    try:
        case = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if set(case) != KEYS:
        raise MeasureError(f"{path}: a case holds exactly {', '.join(sorted(KEYS))}")
    model, sequence, expect = case["model"], case["sequence"], case["expect"]
    for table, names in ((model, ["gain", "noise_gain", "tau_us", "lsb_uv", "offset_mv", "trip_mv"]),
                         (sequence, ["stop_us", "en_us", "ready_us"]), (expect, ["code", "done_cycles"])):
        if missing := [name for name in names if name not in table]:
            raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return case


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
    """PWL points of the 8 kHz clock, low for the first half of each cycle. Cycles named in
    hold lose their edges, so the clock stays at the level that hold_level names."""
    stop, held = sequence["stop_us"], sequence.get("hold_cycles", [])
    low = sequence.get("hold_level", "low") == "low"
    if held and (len(held) != 2 or held[0] > held[1] or held[0] < 1):
        raise MeasureError(f"hold_cycles {held} must name a first and a last cycle")
    toggles, cycle = [], 1
    while (cycle - 0.5) * PERIOD_US < stop:
        inside = held and held[0] <= cycle <= held[1]
        rise, fall = (cycle - 0.5) * PERIOD_US, cycle * PERIOD_US
        if not inside or not low and cycle == held[0]:
            toggles.append(rise)
        if fall < stop and (not inside or not low and cycle == held[1]):
            toggles.append(fall)
        cycle += 1
    return steps(toggles, stop)


def deck(case):
    found, _ = parameters(case["model"])
    sequence = case["sequence"]
    stop = sequence["stop_us"]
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
        f"venable en_source 0 pwl({steps(sequence['en_us'], stop)})",
        "renable en_source en 1k",
        f"vready ready_source 0 pwl({steps(sequence['ready_us'], stop)})",
        "rready ready_source ready 1k",
        f"vclock clk_source 0 pwl({clock(sequence)})",
        "rclock clk_source clk 1k",
        ".control",
        "set num_threads=1",
        f"tran 0.5u {stop}u 0 2u",
        f"eprvcd clk_bit {' '.join(OUTPUTS)} > digital.vcd",
        ".endc",
    ]


def judge(case, signals):
    """The ways in which a run missed its case, as short phrases."""
    expect, misses = case["expect"], []
    _, weights = parameters(case["model"])
    model = case["model"]
    predicted = search.predicted_code(weights, model["offset_mv"] * 1e-3, model["trip_mv"] * 1e-3, model["noise_gain"])

    # a search that never completes leaves the code that reset sets
    if not expect["done_cycles"]:
        predicted = 1 << BITS - 1
    if predicted != expect["code"]:
        misses.append(f"the case states code {expect['code']} where the transfer predicts {predicted}")
    if unknown := [name for name in OUTPUTS if search.unknown_times(signals[name])]:
        misses.append(f"unknown on {', '.join(unknown)}")
    try:
        code = search.final_code(signals, TRIM)
    except MeasureError as error:
        misses.append(str(error))
        code = None
    if code != expect["code"]:
        misses.append(f"code {code}, expected {expect['code']}")
    done = search.cycles(search.rises(signals["done_bit"]), search.rises(signals["clk_bit"]))
    if done != expect["done_cycles"]:
        misses.append(f"done rose on cycles {done}, expected {expect['done_cycles']}")
    return code, done, misses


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
        decks.run(place, "search", f"search case {path.stem}", deck(case))
        code, done, misses = judge(case, search.read_vcd(place / "digital.vcd"))
        failures += bool(misses)
        verdict = "miss: " + "; ".join(misses) if misses else "pass"
        print(f"case {path.stem}: code {code}, done on cycles {done}, {verdict}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    run_measure(main, "search bench", (decks.SimulationError,))

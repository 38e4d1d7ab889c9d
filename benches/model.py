import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import decks  # noqa: E402
from measure import model, offset  # noqa: E402
from measure.runlog import MeasureError, read_all, read_values, run_measure  # noqa: E402

# the two runs of the amplifier hold the same sample only while their circuits are identical
REPEAT_UV = 0.5


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set; the model bench runs under signoff")
    return value


def transistors(folder, name, deck, **replace):
    title = f"model bench, {name} at {setting('CORNER')}"
    parts = [f'.include "{setting("HEADER")}"', f'.include "{setting("NETLIST")}"', decks.deck(deck, **replace)]
    return decks.run(folder, name, title, parts)


def parameters(folder):
    """The model's parameters from short transistor benches of this corner and sample."""
    transistors(folder, "trim", "benches/model_trim.sp")
    transistors(folder, "latch", "benches/latch.sp")
    transistors(folder, "ratio", "benches/ratio.sp")
    transistors(folder, "ota", "benches/ota_gain.sp")

    trim = read_all(folder / "trim.log", ["mid_out", "mid_vref", "below_out", "bit_out", "early_out", "late_out"])
    ratio_n, ratio_p = read_all(folder / "ratio.log", ["ratio_vv"])["ratio_vv"]
    open_loop = read_values(folder / "ota.log", ["ota_gain"])["ota_gain"]
    trip = read_values(folder / "latch.log", ["latch_trip_mv"])["latch_trip_mv"] * 1e-3

    noise_gain = 1 + ratio_n
    weights = model.bit_weights(trim["mid_out"][0], trim["below_out"][0], trim["bit_out"], noise_gain)
    found = {
        "gain": model.differential_gain(ratio_n, ratio_p, open_loop),
        "noise_gain": noise_gain,
        "offset": (trim["mid_out"][0] - trim["mid_vref"][0]) / noise_gain,
        "tau": model.settling_tau(30e-6, trim["early_out"][0], trim["late_out"][0], trim["bit_out"][0]),
        "trip": trip,
    }
    found |= {f"weight{bit}": weight for bit, weight in enumerate(weights)}
    return found, trim["mid_out"][0]


def main():
    folder = Path(setting("DIR"))
    found, mid_out = parameters(folder)
    (folder / "parameters.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in found.items()))

    decks.link_logic(folder)
    lines = [f".param vdd={setting('VDD')}", ".param " + " ".join(f"{name}={value:.9g}" for name, value in found.items())]
    decks.run(folder, "model", f"model bench, the model's calibration at {setting('CORNER')}",
              [*lines, decks.deck("benches/model_top.sp")])
    names = offset.NAMES + ["trim_level"]
    run = read_all(folder / "model.log", names)
    residual, _, model_gain = offset.residual({name: run[name][-1] for name in offset.NAMES})
    code = model.code_of(run["trim_level"], float(setting("VDD")))

    transistors(folder, "gain", "benches/model_gain.sp", CODE=code)
    gain = read_values(folder / "gain.log", ["repeat_out", "low_out", "low_vref", "high_out", "high_vref"])
    repeat_uv = 1e6 * abs(gain["repeat_out"] - mid_out) / found["noise_gain"]
    if repeat_uv > REPEAT_UV:
        raise MeasureError(f"mid-code offset moved by {repeat_uv:.3g} uV between the two amplifier runs, "
                           "so they did not simulate the same sample")
    transistor_gain = ((gain["high_out"] - gain["high_vref"]) - (gain["low_out"] - gain["low_vref"])) / 0.05

    print(f"offset_cal_uv = {abs(residual) * 1e6:.2f}")
    print(f"offset_raw_uv = {found['offset'] * 1e6:.2f}")
    print(f"latch_trip_mv = {found['trip'] * 1e3:.4f}")
    print(f"model_code = {code}")
    print(f"model_gain_vv = {model_gain:.5f}")
    print(f"transistor_gain_vv = {transistor_gain:.5f}")
    print(f"gain_agreement_pct = {model.agreement_pct(model_gain, transistor_gain):.4f}")
    print(f"offset_repeat_uv = {repeat_uv:.4f}")


if __name__ == "__main__":
    run_measure(main, "model bench", (decks.SimulationError,))

#!/usr/bin/env python3
"""Impact-based area allocation of the gain network and the trim ladder.

Branch-current sensitivities follow S. Cliquennois, "An Extension of Cohn's
Sensitivity Theorem to Mismatch Analysis of 1-Port Resistor Networks",
section II, and the area ratios of an R-2R ladder follow M. Kostal, "Area
Allocation for Yield Optimization in Integrated Circuit", chapter 2.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

UNIT_OHMS = 400e3
WIDTH_UM = 0.35
LENGTH_GRID_UM = 0.01
BUDGET_UM2 = 10000.0
BITS = 8
VREF = 0.9
CODES = 1 << BITS
GAIN_PARALLEL = 4
GAIN_SERIES = 5
DIVIDER_TOP_UNITS = 7
LOAD_PARALLEL = 3
MONTE_CARLO_SAMPLES = 2000
SEED = 20261223

MODEL_SUBCKT = "sky130_fd_pr__res_high_po"
BODY_MISMATCH = "sw_mm_sky130_fd_pr__res_high_po"
HEAD_MISMATCH = "sw_mm_sky130_fd_pr__res_generic_po_head"

# typical corner with the mismatch switch closed, as the kit's tt_mm section sets it
CORNER_SWITCHES = {
    "corner_factor": 1.0,
    "process_mc_factor": 1.0,
    "mismatch_factor": 1.0,
    "mc_pr_switch": 0.0,
    "mc_mm_switch": 1.0,
}


class ModelError(RuntimeError):
    pass


# spice reading

def logical_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model file {path}: {error}") from error
    lines = []
    for text in raw:
        text = text.split(";")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelError(f"{path}: continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


ASSIGNMENT = re.compile(r"([A-Za-z_][\w]*)\s*=(?!=)")


def assignments(text):
    """Split 'a = 1 b = {x+1}' into an ordered list of (name, expression)."""
    matches = list(ASSIGNMENT.finditer(text))
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ModelError(f"empty value for {match.group(1)} in '{text}'")
        pairs.append((match.group(1).lower(), value))
    return pairs


class _Gauss:
    """AGAUSS and GAUSS return their mean, or the mean plus one sigma when probed."""

    def __init__(self, relative):
        self.offset = 0.0
        self.relative = relative

    def __call__(self, mean, variation, sigma):
        step = self.offset * variation / sigma
        return mean * (1 + step) if self.relative else mean + step


def evaluate(expression, scope, probe=0.0):
    text = expression.strip().replace("{", "(").replace("}", ")").replace("'", "")
    agauss, gauss = _Gauss(False), _Gauss(True)
    agauss.offset = gauss.offset = probe
    functions = {"max": max, "min": min, "floor": math.floor, "sqrt": math.sqrt,
                 "abs": abs, "exp": math.exp, "log": math.log,
                 "agauss": agauss, "gauss": gauss}
    try:
        value = eval(text.lower(), {"__builtins__": {}}, {**functions, **scope})
    except Exception as error:
        raise ModelError(f"cannot evaluate '{expression}': {error}") from error
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"'{expression}' gives {value!r}")
    return float(value)


def top_level_params(path):
    params = {}
    depth = 0
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            params.update(assignments(line[len(".param"):]))
    return params


@dataclass
class Element:
    name: str
    model: str
    width: str
    length: str


@dataclass
class ResistorModel:
    """The kit's res_high_po, evaluated at the typical corner."""

    scope: dict
    defaults: dict
    params: list
    elements: list
    sheet: dict
    sources: list = field(default_factory=list)

    @classmethod
    def read(cls, directory):
        files = {name: os.path.join(directory, name) for name in (
            "models_global.spice", "models_resistors.spice",
            "parameters_res_nom.spice", "parameters_fet_tt.spice")}
        scope = dict(CORNER_SWITCHES)
        expressions = {}
        for name in ("models_global.spice", "parameters_res_nom.spice",
                     "parameters_fet_tt.spice"):
            expressions.update(top_level_params(files[name]))
        for name in (BODY_MISMATCH, HEAD_MISMATCH, "sw_polycd",
                     "sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res"):
            if name not in expressions:
                raise ModelError(f"parameter {name} not found under {directory}")
        pending = dict(expressions)
        for _ in range(len(pending) + 1):
            progress = False
            for name, expression in list(pending.items()):
                try:
                    scope[name] = evaluate(expression, scope)
                except ModelError:
                    continue
                del pending[name]
                progress = True
            if not progress:
                break
        for name in (BODY_MISMATCH, HEAD_MISMATCH):
            if name not in scope:
                raise ModelError(f"parameter {name} cannot be evaluated")

        lines = logical_lines(files["models_resistors.spice"])
        start = None
        for index, line in enumerate(lines):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == MODEL_SUBCKT:
                start = index
                break
        if start is None:
            raise ModelError(f"subcircuit {MODEL_SUBCKT} not found in {files['models_resistors.spice']}")
        header = lines[start]
        defaults = dict(assignments(header))
        params, elements, sheet = [], [], {}
        for line in lines[start + 1:]:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".ends":
                break
            if keyword == ".param":
                params.extend(assignments(line[len(".param"):]))
            elif keyword == ".model":
                pairs = dict(assignments(line))
                if "rsh" not in pairs:
                    raise ModelError(f"model {words[1]} has no rsh")
                sheet[words[1].lower()] = pairs["rsh"]
            elif keyword[0] == "r":
                pairs = dict(assignments(line))
                if len(words) < 4 or "w" not in pairs or "l" not in pairs:
                    raise ModelError(f"resistor line not understood: '{line}'")
                elements.append(Element(words[0].lower(), words[3].lower(), pairs["w"], pairs["l"]))
        else:
            raise ModelError(f"subcircuit {MODEL_SUBCKT} has no .ends")
        if not elements:
            raise ModelError(f"subcircuit {MODEL_SUBCKT} has no resistor elements")
        for element in elements:
            if element.model not in sheet:
                raise ModelError(f"model {element.model} not defined in {MODEL_SUBCKT}")
        if not any(BODY_MISMATCH in sheet[element.model].lower() for element in elements):
            raise ModelError(f"no element of {MODEL_SUBCKT} carries {BODY_MISMATCH}")
        return cls(scope, defaults, params, elements, sheet, list(files.values()))

    def _instance_scope(self, length):
        scope = dict(self.scope)
        for name, expression in self.defaults.items():
            scope[name] = evaluate(expression, scope)
        scope.update(w=WIDTH_UM, l=length, mult=1.0)
        for name, expression in self.params:
            scope[name] = evaluate(expression, scope)
        return scope

    def parts(self, length, probe=None):
        """Resistance of each element, with one element moved by one sigma if probed."""
        scope = self._instance_scope(length)
        values = {}
        for element in self.elements:
            shift = 1.0 if probe == element.name else 0.0
            rsh = evaluate(self.sheet[element.model], scope, shift)
            width = evaluate(element.width, scope)
            if width <= 0:
                raise ModelError(f"element {element.name} has width {width}")
            values[element.name] = rsh * evaluate(element.length, scope) / width
        return values

    def resistance(self, length):
        return sum(self.parts(length).values())

    def relative_sigma(self, length):
        nominal = self.parts(length)
        total = sum(nominal.values())
        variance = 0.0
        for element in self.elements:
            moved = self.parts(length, probe=element.name)[element.name]
            variance += (moved - nominal[element.name]) ** 2
        sigma = math.sqrt(variance) / total
        if not 0 < sigma < 0.1:
            raise ModelError(f"relative sigma {sigma} of a unit is not plausible")
        return sigma

    def length_for(self, target):
        first, second = 100.0, 500.0
        r_first, r_second = self.resistance(first), self.resistance(second)
        slope = (r_second - r_first) / (second - first)
        if slope <= 0:
            raise ModelError("resistance does not grow with length")
        length = first + (target - r_first) / slope
        return round(length / LENGTH_GRID_UM) * LENGTH_GRID_UM


# network analysis

@dataclass
class Resistor:
    name: str
    a: str
    b: str
    value: float


def solve(resistors, fixed, injected=None):
    """Nodal analysis: node voltages and the a-to-b current of every resistor."""
    injected = injected or {}
    nodes = sorted({node for r in resistors for node in (r.a, r.b)} - set(fixed))
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))
    for node, current in injected.items():
        rhs[index[node]] += current
    for r in resistors:
        g = 1.0 / r.value
        for here, there in ((r.a, r.b), (r.b, r.a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += g
            if there in index:
                matrix[index[here], index[there]] -= g
            else:
                rhs[index[here]] += g * fixed[there]
    voltages = dict(fixed)
    voltages.update(zip(nodes, np.linalg.solve(matrix, rhs)))
    currents = np.array([(voltages[r.a] - voltages[r.b]) / r.value for r in resistors])
    return voltages, currents


def cohn_sensitivities(resistors, port, ground):
    """d(Req)/d(Ri) = (i_i / i_eq)^2 with 1 A pushed into the port."""
    voltages, currents = solve(resistors, {ground: 0.0}, {port: 1.0})
    return voltages[port], currents ** 2


def sigma_factor(resistors, port, ground, unit):
    """Equation 7 of the sigma-factor paper, for a network of equal units."""
    req, sensitivities = cohn_sensitivities(resistors, port, ground)
    return unit / req * math.sqrt(float(np.sum(sensitivities ** 2)))


def array_network(series, parallel, unit=1.0, a="a", b="b"):
    resistors = []
    for string in range(parallel):
        for position in range(series):
            start = a if position == 0 else f"s{string}_{position}"
            end = b if position == series - 1 else f"s{string}_{position + 1}"
            resistors.append(Resistor(f"u{string}_{position}", start, end, unit))
    return resistors


def transfer_sensitivities(resistors, sources, output, ground):
    """Weight of each source at the output, and R_i * d(weight)/d(R_i).

    The derivative is the product of the branch current of the source's own
    excitation and that of a unit current pushed into the output with every
    source at zero, which reduces to Cohn's theorem when both are one port.
    """
    grounded = {name: 0.0 for name in sources}
    grounded[ground] = 0.0
    _, adjoint = solve(resistors, grounded, {output: 1.0})
    values = np.array([r.value for r in resistors])
    weights, sensitivity = [], []
    for source in sources:
        fixed = dict(grounded)
        fixed[source] = 1.0
        voltages, currents = solve(resistors, fixed)
        weights.append(voltages[output])
        sensitivity.append(values * currents * adjoint)
    return np.array(weights), np.array(sensitivity)


# the trim ladder

LADDER_RATIO = [f"leg{k}" for k in range(BITS)] + [f"series{k}" for k in range(BITS - 1)] + ["termination"]


def ladder_resistors(values=None):
    values = values or {}
    unit = 1.0
    resistors = []
    for k in range(BITS):
        node = "vtrim" if k == BITS - 1 else f"n{k}"
        resistors.append(Resistor(f"leg{k}", f"leg{k}", node, values.get(f"leg{k}", 2 * unit)))
    for k in range(BITS - 1):
        upper = "vtrim" if k + 1 == BITS - 1 else f"n{k + 1}"
        resistors.append(Resistor(f"series{k}", f"n{k}", upper, values.get(f"series{k}", unit)))
    resistors.append(Resistor("termination", "n0", "vss", values.get("termination", 2 * unit)))
    resistors.append(Resistor("load", "vtrim", "vss", values.get("load", unit / LOAD_PARALLEL)))
    return resistors


def code_bits():
    codes = np.arange(CODES)
    return ((codes[:, None] >> np.arange(BITS)[None, :]) & 1).astype(float)


def linearity_rows(weights):
    """d(DNL)/d(w) and d(INL)/d(w), endpoint-normalised, in LSB per unit of weight."""
    bits = code_bits()
    lsb = float(np.sum(weights)) / (CODES - 1)
    dnl = (bits[1:] - bits[:-1] - 1.0 / (CODES - 1)) / lsb
    ramp = np.arange(CODES)[:, None] / (CODES - 1)
    inl = (bits - bits[0] - ramp) / lsb
    return dnl, inl


def linearity(weights):
    bits = code_bits()
    levels = bits @ weights
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(CODES)
    return dnl, inl


@dataclass
class LadderStatistics:
    sigma_dnl: float
    sigma_inl: float
    worst_dnl_code: int
    worst_inl_code: int
    dnl_row: np.ndarray
    inl_row: np.ndarray


def ladder_statistics(sigmas):
    """sigmas: relative sigma of each ratio resistor, in LADDER_RATIO order."""
    resistors = ladder_resistors()
    sources = [f"leg{k}" for k in range(BITS)]
    weights, sensitivity = transfer_sensitivities(resistors, sources, "vtrim", "vss")
    sensitivity = sensitivity[:, :len(LADDER_RATIO)]
    dnl_rows, inl_rows = linearity_rows(weights)
    dnl_gain = dnl_rows @ sensitivity
    inl_gain = inl_rows @ sensitivity
    sigma_dnl = np.sqrt((dnl_gain ** 2) @ (sigmas ** 2))
    sigma_inl = np.sqrt((inl_gain ** 2) @ (sigmas ** 2))
    worst_dnl, worst_inl = int(np.argmax(sigma_dnl)), int(np.argmax(sigma_inl))
    return LadderStatistics(float(sigma_dnl[worst_dnl]), float(sigma_inl[worst_inl]),
                            worst_dnl, worst_inl, dnl_gain[worst_dnl], inl_gain[worst_inl])


def monte_carlo(sigmas, samples=MONTE_CARLO_SAMPLES, seed=SEED):
    """Worst |DNL| and |INL| of each sample from exact solves of a drawn ladder."""
    generator = np.random.default_rng(seed)
    nominal = {r.name: r.value for r in ladder_resistors()}
    sources = [f"leg{k}" for k in range(BITS)]
    worst = np.zeros((samples, 2))
    for sample in range(samples):
        draws = generator.standard_normal(len(LADDER_RATIO)) * sigmas
        values = {name: nominal[name] * (1 + draw) for name, draw in zip(LADDER_RATIO, draws)}
        resistors = ladder_resistors(values)
        weights = []
        for source in sources:
            fixed = {name: 0.0 for name in sources}
            fixed["vss"] = 0.0
            fixed[source] = 1.0
            weights.append(solve(resistors, fixed)[0]["vtrim"])
        dnl, inl = linearity(np.array(weights))
        worst[sample] = (np.max(np.abs(dnl)), np.max(np.abs(inl)))
    return worst


@dataclass
class Array:
    name: str
    a: str
    b: str
    series: int
    parallel: int

    @property
    def units(self):
        return self.series * self.parallel


def ratio_array(name, size):
    if name.startswith("series"):
        return size, size
    return 2 * size, size


def ratio_nodes(name):
    for resistor in ladder_resistors():
        if resistor.name == name:
            return resistor.a, resistor.b
    raise KeyError(name)


def array_sigmas(sizes, unit_sigma):
    sigmas = []
    for name in LADDER_RATIO:
        series, parallel = ratio_array(name, sizes[name])
        factor = sigma_factor(array_network(series, parallel), "a", "b", 1.0)
        sigmas.append(unit_sigma * factor)
    return np.array(sigmas)


def units_of(sizes):
    return sum(math.prod(ratio_array(name, size)) for name, size in sizes.items())


def allocate(unit_sigma, ladder_units):
    """Area of each ratio resistor in proportion to its impact, rounded to arrays."""
    equal = ladder_statistics(np.full(len(LADDER_RATIO), unit_sigma))
    impact = np.sqrt(equal.dnl_row ** 2 + equal.inl_row ** 2)
    target = ladder_units * impact / np.sum(impact)

    sizes = {}
    for name, units in zip(LADDER_RATIO, target):
        per_size = 1 if name.startswith("series") else 2
        sizes[name] = max(1, int(round(math.sqrt(units / per_size))))

    def cost(candidate):
        sigmas = array_sigmas(candidate, unit_sigma)
        return float(np.sum(impact ** 2 * sigmas ** 2))

    for _ in range(10 * len(LADDER_RATIO) * ladder_units):
        if units_of(sizes) <= ladder_units:
            break
        options = []
        for order, name in enumerate(LADDER_RATIO):
            if sizes[name] > 1:
                trial = dict(sizes, **{name: sizes[name] - 1})
                freed = units_of(sizes) - units_of(trial)
                options.append(((cost(trial) - cost(sizes)) / freed, order, trial))
        if not options:
            raise ValueError(f"ladder does not fit {ladder_units} units")
        sizes = min(options, key=lambda option: option[:2])[2]
    for _ in range(10 * len(LADDER_RATIO) * ladder_units):
        options = []
        for order, name in enumerate(LADDER_RATIO):
            trial = dict(sizes, **{name: sizes[name] + 1})
            added = units_of(trial) - units_of(sizes)
            if units_of(trial) <= ladder_units:
                options.append(((cost(trial) - cost(sizes)) / added, order, trial))
        if not options:
            break
        sizes = min(options, key=lambda option: option[:2])[2]
    if units_of(sizes) > ladder_units:
        raise ValueError(f"ladder does not fit {ladder_units} units")
    return sizes, impact, target


# schematics

@dataclass
class Schematic:
    cell: str
    lines: list = field(default_factory=list)
    count: int = 0

    def __post_init__(self):
        self.lines = [
            "v {xschem version=3.4.5 file_version=1.2",
            f"* generated by scripts/allocate.py, do not edit; rerun it to change {self.cell}",
            "}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {generated by scripts/allocate.py} -400 -500 0 0 0.4 0.4 {}",
        ]

    def label(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.count} lab={net}}}")

    def port(self, index, kind, net):
        self.lines.append(f"C {{devices/{kind}.sym}} -400 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def unit(self, name, x, y, top, bottom, length):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={length:.2f} model=res_high_po_0p35 spiceprefix=X mult=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.label(x - 20, y, "vss")

    def array(self, array, x, y, length):
        for string in range(array.parallel):
            for position in range(array.series):
                top = array.a if position == 0 else f"r{array.name}_{string}_{position}"
                bottom = array.b if position == array.series - 1 else f"r{array.name}_{string}_{position + 1}"
                self.unit(f"R{array.name}_{string}_{position}", x + 60 * string,
                          y + 80 * position, top, bottom, length)
        return x + 60 * array.parallel + 80

    def write(self, path):
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(self.lines) + "\n")


def gain_network(length):
    sheet = Schematic("gain_network")
    ports = [("armp", "iopin"), ("armn", "iopin"), ("nodep", "iopin"), ("noden", "iopin"),
             ("trackp", "iopin"), ("trackn", "iopin"), ("vref", "iopin"), ("out", "iopin"),
             ("vss", "iopin")]
    for index, (net, kind) in enumerate(ports):
        sheet.port(index, kind, net)
    arrays = [Array("1b", "armp", "nodep", 1, GAIN_PARALLEL),
              Array("2b", "trackp", "vref", GAIN_SERIES, 1),
              Array("1a", "armn", "noden", 1, GAIN_PARALLEL),
              Array("2a", "trackn", "out", GAIN_SERIES, 1)]
    x = 0
    for array in arrays:
        sheet.note(x, -180, f"R{array.name}: {array.series} series x {array.parallel} parallel")
        x = sheet.array(array, x, -100, length)
    sheet.note(0, -240, "one instance a unit, since m or mult copies share one mismatch draw")
    sheet.note(0, -270, "drawn by layout/core.tcl, so wiring capacitance comes from extraction")
    return sheet


def ladder_array(sizes, length):
    sheet = Schematic("ladder_array")
    ports = [("vref", "iopin"), ("vss", "iopin")]
    ports += [(f"leg{k}", "ipin") for k in reversed(range(BITS))]
    ports += [("vtrim", "opin"), ("vmid", "opin")]
    for index, (net, kind) in enumerate(ports):
        sheet.port(index, kind, net)
    arrays = []
    for name in LADDER_RATIO:
        series, parallel = ratio_array(name, sizes[name])
        a, b = ratio_nodes(name)
        arrays.append(Array(name, a, b, series, parallel))
    arrays.append(Array("load", "vtrim", "vss", 1, LOAD_PARALLEL))
    arrays.append(Array("divtop", "vref", "vmid", DIVIDER_TOP_UNITS, 1))
    arrays.append(Array("divbottom", "vmid", "vss", 1, 1))
    x = 0
    for array in arrays:
        sheet.note(x, -180, f"{array.name}: {array.series} x {array.parallel}")
        x = sheet.array(array, x, -100, length)
    sheet.note(0, -240, "array sizes from the DNL and INL sensitivity of each resistor")
    sheet.note(0, -270, "load (R/3) and divider carry no ratio sensitivity and get the fewest units")
    sheet.note(0, -300, "drawn by layout/core.tcl, so wiring capacitance comes from extraction")
    return sheet


# report

def vref_current(unit_ohms, code):
    resistors = ladder_resistors()
    for r in resistors:
        r.value *= unit_ohms
    high = {f"leg{k}" for k in range(BITS) if (code >> k) & 1}
    fixed = {f"leg{k}": VREF if f"leg{k}" in high else 0.0 for k in range(BITS)}
    fixed["vss"] = 0.0
    _, currents = solve(resistors, fixed)
    ladder = sum(current for r, current in zip(resistors, currents) if r.a in high)
    return ladder + VREF / ((DIVIDER_TOP_UNITS + 1) * unit_ohms)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder for the generated schematics")
    parser.add_argument("--models", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous"))
    args = parser.parse_args(argv)

    model = ResistorModel.read(args.models)
    length = model.length_for(UNIT_OHMS)
    unit_ohms = model.resistance(length)
    unit_sigma = model.relative_sigma(length)
    unit_area = WIDTH_UM * length
    parts = model.parts(length)

    gain_units = 2 * (GAIN_PARALLEL + GAIN_SERIES)
    fixed_units = DIVIDER_TOP_UNITS + 1 + LOAD_PARALLEL
    total_units = int(BUDGET_UM2 // unit_area)
    ladder_units = total_units - gain_units - fixed_units
    if ladder_units < units_of({name: 1 for name in LADDER_RATIO}):
        raise SystemExit("the budget does not hold the smallest ladder")
    sizes, impact, target = allocate(unit_sigma, ladder_units)

    sigmas = array_sigmas(sizes, unit_sigma)
    allocated = ladder_statistics(sigmas)
    ratio_units = units_of(sizes)
    equal_sigmas = np.full(len(LADDER_RATIO), unit_sigma * math.sqrt(len(LADDER_RATIO) / ratio_units))
    equal = ladder_statistics(equal_sigmas)
    worst_allocated = monte_carlo(sigmas)
    worst_equal = monte_carlo(equal_sigmas)

    gain_one = sigma_factor(array_network(1, GAIN_PARALLEL), "a", "b", 1.0)
    gain_two = sigma_factor(array_network(GAIN_SERIES, 1), "a", "b", 1.0)
    gain_sigma = unit_sigma * math.sqrt(gain_one ** 2 + gain_two ** 2)

    os.makedirs(args.out, exist_ok=True)
    gain_network(length).write(os.path.join(args.out, "gain_network.sch"))
    ladder_array(sizes, length).write(os.path.join(args.out, "ladder_array.sch"))

    print(f"unit: res_high_po W = {WIDTH_UM} um, L = {length:.2f} um, "
          + ", ".join(f"{name} {value / 1e3:.3f} k" for name, value in parts.items())
          + f", total {unit_ohms / 1e3:.3f} kOhm at tt")
    print(f"unit body area = {unit_area:.2f} um2, sigma(dR/R) = {100 * unit_sigma:.4f} %")
    print(f"budget = {BUDGET_UM2:.0f} um2 = {total_units} units: gain network {gain_units}, "
          f"load and divider {fixed_units}, ratio ladder {ladder_units}")
    print()
    print(f"{'resistor':<12} {'array':>7} {'units':>5} {'area_um2':>9} {'share_%':>7} "
          f"{'impact':>7} {'aim':>6}")
    rows = [("gain R1 x2", f"1x{GAIN_PARALLEL}", 2 * GAIN_PARALLEL, None, None),
            ("gain R2 x2", f"{GAIN_SERIES}x1", 2 * GAIN_SERIES, None, None)]
    for name, weight, aim in zip(LADDER_RATIO, impact, target):
        series, parallel = ratio_array(name, sizes[name])
        rows.append((name, f"{series}x{parallel}", series * parallel, weight, aim))
    rows.append(("load R/3", f"1x{LOAD_PARALLEL}", LOAD_PARALLEL, 0.0, None))
    rows.append(("divider", f"{DIVIDER_TOP_UNITS}+1", DIVIDER_TOP_UNITS + 1, 0.0, None))
    used = 0
    for name, shape, units, weight, aim in rows:
        used += units
        weight_text = "" if weight is None else f"{weight:7.1f}"
        aim_text = "" if aim is None else f"{aim:6.1f}"
        print(f"{name:<12} {shape:>7} {units:5d} {units * unit_area:9.1f} "
              f"{100 * units * unit_area / BUDGET_UM2:7.2f} {weight_text:>7} {aim_text:>6}")
    print(f"{'total':<12} {'':>7} {used:5d} {used * unit_area:9.1f} {100 * used * unit_area / BUDGET_UM2:7.2f}")
    if used * unit_area > BUDGET_UM2:
        raise SystemExit("allocation exceeds the budget")
    print()
    print("impact: LSB of worst-code DNL and INL per unit of dR/R (root sum of squares), "
          "aim: units in proportion to impact")
    print(f"gain network: sigma of R2/R1 = {100 * gain_sigma:.3f} % (3 sigma {300 * gain_sigma:.3f} %), "
          f"arm-to-arm ratio mismatch 3 sigma {300 * math.sqrt(2) * gain_sigma:.3f} %")
    print(f"ladder ratio resistors: {ratio_units} units, {ratio_units * unit_area:.0f} um2")
    for label, stats, worst in (("allocated", allocated, worst_allocated),
                                ("equal-area", equal, worst_equal)):
        print(f"{label:<10}: sigma(DNL) = {stats.sigma_dnl:.4f} LSB at code {stats.worst_dnl_code}, "
              f"sigma(INL) = {stats.sigma_inl:.4f} LSB at code {stats.worst_inl_code}, "
              f"97th percentile of worst |DNL| = {np.percentile(worst[:, 0], 97):.3f} LSB, "
              f"|INL| = {np.percentile(worst[:, 1], 97):.3f} LSB "
              f"({MONTE_CARLO_SAMPLES} samples, seed {SEED})")
    print(f"vref current: {1e6 * vref_current(unit_ohms, CODES // 2):.3f} uA at mid-code, "
          f"{1e6 * max(vref_current(unit_ohms, code) for code in range(CODES)):.3f} uA at most")
    return 0


if __name__ == "__main__":
    sys.exit(main())

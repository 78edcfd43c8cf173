"""Read-noise arithmetic of the column: kT/C charges, the double-sampled read and ngspice's noise summary."""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

SUMMARY_LINE = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)$")
FLICKER_PARTS = ("1overf",)


def kelvin(celsius):
    return celsius + 273.15


def ktc_electrons(temp_k, capacitance):
    """Reset charge of a capacitor, sqrt(kTC), in electrons rms."""
    if temp_k <= 0 or capacitance <= 0:
        raise ValueError("temperature and capacitance must be positive")
    return math.sqrt(BOLTZMANN * temp_k * capacitance) / ELECTRON


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


def snr_db(signal, noise):
    if signal <= 0 or noise <= 0:
        raise ValueError("signal and noise must be positive")
    return 20.0 * math.log10(signal / noise)


def cds_weight(frequency, t_cds):
    """|1 - exp(-j 2 pi f t_cds)|^2, the power transfer of the difference of two samples t_cds apart."""
    if t_cds <= 0:
        raise ValueError("the sample spacing must be positive")
    return 4.0 * np.sin(np.pi * np.asarray(frequency, dtype=float) * t_cds) ** 2


def integrate(frequency, density, weight=None):
    """Integral of a one-sided voltage noise density (V/rtHz) squared over frequency (V^2)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.size < 2 or power.shape != frequency.shape:
        raise ValueError("a spectrum needs matching frequency and density arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum frequencies must rise")
    if not np.all(np.isfinite(power)):
        raise ValueError("a spectrum value is not finite")
    if weight is not None:
        power = power * weight
    return float(np.trapezoid(power, frequency))


def frozen_charge_electrons(capacitance, frequency, density):
    """Charge left on a capacitance by the noise voltage on it at the instant it is isolated."""
    return capacitance * math.sqrt(integrate(frequency, density)) / ELECTRON


def cds_charge_electrons(cf, frequency, density, t_cds):
    """Output noise left in the difference of two samples t_cds apart, referred to charge through Cf."""
    return cf * math.sqrt(integrate(frequency, density, cds_weight(frequency, t_cds))) / ELECTRON


def read_noise_electrons(q_cds, temp_k, cf, c_pd, *others):
    """sqrt(Q_cds^2 + kT Cf + kT C_pd) with any further terms in quadrature, every term in electrons."""
    return quadrature(q_cds, ktc_electrons(temp_k, cf), ktc_electrons(temp_k, c_pd), *others)


def parse_summary(text):
    """Integrated output noise of each element from ngspice's noise2 plot printed with print all.

    Returns the total (V rms) and, for each element, its total and its parts (V rms). Every line that
    starts with onoise must read as a name and a number, and the elements must add up to the total.
    """
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("onoise"):
            continue
        match = SUMMARY_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable noise summary line: {line}")
        try:
            number = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable noise summary line: {line}") from None
        if not math.isfinite(number) or number < 0:
            raise ValueError(f"noise summary value out of range: {line}")
        values[match.group(1)] = number
    total = values.pop("onoise_total", None)
    if total is None or total <= 0:
        raise ValueError("the noise summary has no positive onoise_total")

    elements = {}
    for name in values:
        if parent(name, values) is None:
            elements[name] = {"name": name, "total": values[name], "parts": {}}
    for name, number in values.items():
        owner = parent(name, values)
        if owner is not None:
            if owner not in elements:
                raise ValueError(f"noise summary part without its element: {name}")
            elements[owner]["parts"][name[len(owner) + 1:]] = number
    if not elements:
        raise ValueError("the noise summary lists no element")

    power = sum(element["total"] ** 2 for element in elements.values())
    if abs(power / total ** 2 - 1) > 0.02:
        raise ValueError(f"the elements carry {100 * power / total ** 2:.1f}% of the total noise power")
    return total, {label(name): element for name, element in elements.items()}


def parent(name, values):
    """The element whose part name is, or None if name is an element's own total."""
    for separator in ".", "_":
        head = name.rpartition(separator)[0]
        if head in values:
            return head
    return None


def label(name):
    """onoise_total.m.xcore.xota.xloado.msky130_fd_pr__nfet_01v8 reads xcore.xota.xloado."""
    path = name[len("onoise_total"):].lstrip("._")
    path = re.sub(r"^[a-z]\.", "", path)
    return re.sub(r"\.[a-z]sky130_\w+$", "", path)


def density_names(elements, labels):
    """Names of the density vectors in ngspice's noise1 plot of the chosen elements."""
    names = ["onoise" + elements[label]["name"][len("onoise_total"):] for label in labels]
    if not names:
        raise ValueError("no element chosen from the noise summary")
    return sorted(names)


def weighted_share(frequency, total, parts, weight):
    """Share of the weighted output noise power carried by the part densities together."""
    whole = integrate(frequency, total, weight)
    if whole <= 0:
        raise ValueError("the weighted output noise is not positive")
    carried = sum(integrate(frequency, part, weight) for part in parts)
    if not 0 <= carried <= whole * 1.001:
        raise ValueError("the parts carry more noise than the whole")
    return carried / whole


def density_at(frequency, density, at):
    """A density read at one frequency, interpolated on a log-log grid inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise ValueError("a density is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def input_flicker(columns):
    """Input-referred 1/f density from the .1overf parts of every device, scaled by the input-referred total."""
    flicker = sum(values ** 2 for name, values in columns.items() if name.endswith("1overf"))
    if np.isscalar(flicker):
        raise ValueError("no 1/f part among the noise vectors")
    return np.sqrt(flicker) * columns["inoise_spectrum"] / columns["onoise_spectrum"]


def largest_contributors(total, elements, count=5):
    """The count largest elements as (name, share of output power, share in 1/f), largest first."""
    ranked = sorted(elements.items(), key=lambda item: item[1]["total"], reverse=True)
    result = []
    for name, element in ranked[:count]:
        flicker = sum(value ** 2 for part, value in element["parts"].items() if part in FLICKER_PARTS)
        result.append((name, element["total"] ** 2 / total ** 2, flicker / total ** 2))
    return result


def flat_devices(netlist, cell):
    """Instances of one subcircuit of a netlist as {name: (model, nets)}, in lower case."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword[0] == "x":
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            if len(terminals) < 3:
                raise ValueError(f"unreadable instance in {cell}: {line}")
            devices[keyword] = (terminals[-1], terminals[:-1])
    if not found or not devices:
        raise ValueError(f"no subcircuit {cell} with instances in the netlist")
    return devices


def channel_nets(model, nets):
    """Nets that carry a device's current: drain and source of a MOS, both ends of anything else."""
    return [nets[0], nets[2]] if "fet" in model else nets[:2]


def owner(label, devices, instance="xcore"):
    """Block of a noise element under instance: the sub-instance of a hierarchical netlist, or None."""
    path = label.split(".")
    if len(path) < 2 or path[0] != instance:
        return None
    model, _ = devices.get(path[1], ("", []))
    return None if model.startswith("sky130_") else path[1]


def bias_labels(elements, devices, instance="xcore", block="xbias", nets=("vbp", "vbn")):
    """Elements of the bias: those under its instance, or flat devices whose current flows from a bias net."""
    chosen = []
    for label in elements:
        path = label.split(".")
        if len(path) < 2 or path[0] != instance:
            continue
        if owner(label, devices, instance) == block:
            chosen.append(label)
        elif path[1] in devices and devices[path[1]][0].startswith("sky130_"):
            model, terminals = devices[path[1]]
            if any(net in nets or net.startswith(block + "_") for net in channel_nets(model, terminals)):
                chosen.append(label)
    return chosen


def group_fingers(elements, devices, instance="xcore"):
    """Noise elements with the fingers of a flat device merged, named by model and nets."""
    grouped = {}
    for label, element in elements.items():
        path = label.split(".")
        name = label
        if len(path) >= 2 and path[0] == instance and path[1] in devices:
            model, terminals = devices[path[1]]
            if model.startswith("sky130_"):
                kind = model.replace("sky130_fd_pr__", "")
                if "fet" in model:
                    ends = sorted(channel_nets(model, terminals))
                    name = f"{instance}: {kind}, gate {terminals[1]}, {ends[0]} to {ends[1]}"
                else:
                    name = f"{instance}: {kind}, {terminals[0]} to {terminals[1]}"
        merged = grouped.setdefault(name, {"name": element["name"], "power": 0.0, "parts": {}})
        merged["power"] += element["total"] ** 2
        for part, value in element["parts"].items():
            merged["parts"][part] = merged["parts"].get(part, 0.0) + value ** 2
    return {name: {"name": merged["name"], "total": math.sqrt(merged["power"]),
                   "parts": {part: math.sqrt(power) for part, power in merged["parts"].items()}}
            for name, merged in grouped.items()}

import re
from dataclasses import dataclass, field
from pathlib import Path

CELLS = ["hawcol_core", "hawcol_ota", "hawcol_bias", "hawcol_trimdac"]


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def size(self, key):
        return self.params[key]


def read_subcircuits(folder):
    subcircuits = {}
    for cell in CELLS:
        text = Path(folder, f"{cell}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current["lines"].append(words)
    return subcircuits


def flatten(folder, top="hawcol_core"):
    """Every kit device of top, by path (xota.xtail), with nets named as at the top level or by path."""
    subcircuits = read_subcircuits(folder)
    devices = {}

    def walk(cell, path, mapping):
        for words in subcircuits[cell]["lines"]:
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            model, nets = nets[-1], nets[:-1]
            name = path + words[0].lower()
            local = [mapping.get(net, f"{path}{net}") for net in nets]
            if model in subcircuits:
                walk(model, name + ".", dict(zip(subcircuits[model]["ports"], local)))
            else:
                devices[name] = Device(name, model, local, {key: float(value) for key, value in params.items()})

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return subcircuits[top]["ports"], devices

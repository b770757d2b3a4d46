# ----------------------------------------------------------------------------
# spice.py    device sizes from a cell netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix (2u, 0.13u, 1meg) as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: '{text}'")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def size(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.name} has no parameter {key}")
        return value(self.params[key])

    @property
    def w_um(self):
        return round(self.size("w") * 1e6, 4)

    @property
    def l_um(self):
        return round(self.size("l") * 1e6, 4)

    @property
    def ng(self):
        return int(round(self.size("ng"))) if "ng" in self.params else 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict

    def device(self, name):
        """A device by its schematic name; xschem may prefix an X."""
        for key in (name, "X" + name, "x" + name):
            if key in self.devices:
                return self.devices[key]
        raise NetlistError(f"subcircuit {self.name} has no device {name}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(path, name=None):
    """The subcircuit called name (or the only one) from a netlist file."""
    found = subcircuits(path)
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{path}: {len(found)} subcircuits, name one")
        return next(iter(found.values()))
    if name not in found:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return found[name]


def subcircuits(path):
    """Every subcircuit of a netlist file, by name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    found = {}
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w], {})
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xmcr":
            positional = [w for w in words[1:] if "=" not in w]
            params = {key.lower(): text for key, text in (w.split("=", 1) for w in words[1:] if "=" in w)}
            if len(positional) < 2:
                raise NetlistError(f"{path}: device line without nets and model: {line}")
            device = Device(words[0], positional[-1], positional[:-1], params)
            current.devices[device.name] = device
    if not found:
        raise NetlistError(f"{path}: no .subckt found")
    return found

"""Subcircuit reader for the drawings"""

import re
from dataclasses import dataclass, field

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    """A SPICE number such as 0.42, 2f, 1.5meg or 1e-3."""
    t = text.strip().lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", t)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * (SUFFIX[m.group(2)] if m.group(2) else 1.0)


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def d(self):
        return self.nets[0]

    @property
    def g(self):
        return self.nets[1]

    @property
    def s(self):
        return self.nets[2]

    @property
    def b(self):
        return self.nets[3]

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]

    @property
    def is_mos(self):
        return bool(self.model) and ("fet" in self.model)

    @property
    def kind(self):
        """'n' or 'p' for a MOSFET."""
        if not self.is_mos:
            return None
        return "p" if "pfet" in self.model else "n"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def __getitem__(self, name):
        for d in self.devices:
            if d.name.upper() == name.upper():
                return d
        raise KeyError(name)

    def __contains__(self, name):
        return any(d.name.upper() == name.upper() for d in self.devices)

    def mos(self):
        return [d for d in self.devices if d.is_mos]


def _lines(path):
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        for mark in (";", "$"):
            i = s.find(mark)
            if i >= 0:
                s = s[:i].rstrip()
        if not s:
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_subckt(path, name):
    """The subcircuit `name` of the SPICE file `path`."""
    inside = None
    for s in _lines(path):
        words = s.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == name:
                ports = [w for w in words[2:] if "=" not in w]
                inside = Subckt(name, ports, [])
            continue
        if head == ".ends":
            if inside is not None:
                return inside
            continue
        if inside is None:
            continue
        pos = [w for w in words if "=" not in w]
        params = {}
        for w in words:
            if "=" in w:
                k, v = w.split("=", 1)
                try:
                    params[k.lower()] = value(v)
                except ValueError:
                    params[k.lower()] = v
        c = head[0]
        if c == "x":
            inside.devices.append(Device(words[0], pos[1:-1], pos[-1], params))
        elif c in "crl":
            params.setdefault("value", value(pos[3]) if len(pos) > 3 else None)
            inside.devices.append(Device(words[0], pos[1:3], None, params))
        else:
            raise ValueError(f"{path}: unread device line: {s}")
    raise KeyError(f"{path}: no .subckt {name}")

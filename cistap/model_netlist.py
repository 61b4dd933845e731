"""Subcircuit reader for the model"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .networks import spice_number


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name}: no {key}= given")
            return default
        return number(self.params[key])


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list
    params: dict = field(default_factory=dict)

    def instance(self, name):
        for found in self.instances:
            if found.name.lower() == name.lower():
                return found
        raise NetlistError(f"{self.name}: no instance {name}")

    def bound(self, given=None):
        """Instances with each {name} value taken from given, else from the .subckt line's defaults."""
        values = {**self.params, **{key.lower(): value for key, value in (given or {}).items()}}
        found = []
        for instance in self.instances:
            params = {}
            for key, value in instance.params.items():
                match = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
                if match:
                    if match[1].lower() not in values:
                        raise NetlistError(f"{self.name}: {instance.name} takes {value}, which has no value")
                    value = values[match[1].lower()]
                params[key] = value
            found.append(Instance(instance.name, instance.nodes, instance.cell, params))
        return found


def number(word):
    try:
        return spice_number(str(word))
    except ValueError:
        raise NetlistError(f"'{word}' is not a SPICE number") from None


def _lines(text):
    """Logical lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _split(words):
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    return positional, params


def read_subckt(path, name):
    """Ports and instances of one subcircuit in a file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist is missing")
    # put spaces around '=' so that 'l = 5u' reads as one parameter
    lines = [re.sub(r"\s*=\s*", "=", line) for line in _lines(path.read_text(errors="replace"))]
    inside, ports, defaults, instances = False, None, {}, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            ports, defaults = _split(words[2:])
            continue
        if inside and head == ".ends":
            return Subckt(name, ports, instances, defaults)
        if inside:
            if head.startswith("."):
                raise NetlistError(f"{path}: {name} holds '{words[0]}', which the model does not read")
            positional, params = _split(words)
            if len(positional) < 2:
                raise NetlistError(f"{path}: instance line '{line}' is cut")
            instances.append(Instance(positional[0], positional[1:-1], positional[-1], params))
    if inside:
        raise NetlistError(f"{path}: {name} has no .ends")
    raise NetlistError(f"{path}: no .subckt {name}")


def subckt_ports(path, name):
    """Port names of a subcircuit, from its .subckt line alone."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist is missing")
    for line in _lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return _split(words[2:])[0]
    raise NetlistError(f"{path}: no .subckt {name}")

"""Mismatched copies of the blocks' subcircuits, a threshold offset drawn for every transistor."""

import math
import re
import zlib

import numpy as np

SIGMA_VTH = 30e-3


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """{name: (header line, body lines)} of every .subckt in a netlist, names in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = (words[1].lower(), line, [])
        elif words[:1] and words[0].lower() == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            name, header, body = current
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found[name] = (header, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def fins(line):
    """nfin times m of a transistor line; raises when nfin is missing or not a whole number."""
    words = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    try:
        count = int(words["nfin"]) * int(words.get("m", "1"))
    except (KeyError, ValueError):
        raise NetlistError(f"no whole nfin and m in {line.strip()!r}") from None
    if count < 1:
        raise NetlistError(f"no fins in {line.strip()!r}")
    return count


def sigma(fin_count):
    return SIGMA_VTH / math.sqrt(fin_count)


def stream(seed, path):
    """A random stream fixed by the seed and the copy's instance path."""
    return np.random.default_rng([int(seed), zlib.crc32(path.encode())])


def copy(library, name, suffix, seed, path=None):
    """Definitions of `name`_`suffix` and of a copy of every subcircuit it instantiates, each
    transistor with its own delvtrand. Returns (new name, text, {device path: volts})."""
    name = name.lower()
    if name not in library:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    path = path or name
    header, body = library[name]
    new_name = f"{name}_{suffix}"
    words = header.split()
    texts, offsets = [], {}
    out = [" ".join([words[0], new_name] + words[2:])]
    rng = stream(seed, path)
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
        elif words[0][0] in "nN":
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise NetlistError(f"{words[0]} in {name} already sets delvtrand")
            offset = float(rng.normal(0.0, sigma(fins(line))))
            offsets[f"{path}.{words[0]}"] = offset
            out.append(f"{line} delvtrand={offset:.6g}")
        elif words[0][0] in "xX":
            child = next((word for word in reversed(words) if "=" not in word), "").lower()
            if child in library:
                child_path = f"{path}.{words[0].lower()}"
                child_name, text, child_offsets = copy(library, child, f"{suffix}_{words[0].lower()}", seed, child_path)
                texts.append(text)
                offsets |= child_offsets
                position = len(words) - 1 - [word.lower() for word in reversed(words)].index(child)
                words[position] = child_name
                out.append(" ".join(words))
            else:
                out.append(line)
        else:
            out.append(line)
    out.append(".ends")
    return new_name, "\n".join(texts + ["\n".join(out)]) + "\n", offsets

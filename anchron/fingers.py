"""Parallel fingers of an extracted cell, merged into multi-finger devices."""

import re
from pathlib import Path

from anchron.waves import MeasureError

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "ng", "m", "pre_layout", *AREAS}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")

# a lone device sets the mismatch of its own gate, which a merged one would share; the
# kit's corner libraries name their mismatch sections mos_tt_mismatch, res_typ_mismatch ...
MISMATCH = re.compile(r"(?im)^\s*\.lib\s.*_mismatch\s*$")


def value(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise MeasureError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def device(line):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or words[5].lower() not in KIT_MOS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or key not in KNOWN:
            raise MeasureError(f"{words[0]}: {word!r} is not a parameter of an extracted device")
        parameters[key] = value(text)
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"{words[0]}: no {key}")
    return (words[0], *words[1:5], words[5].lower(), parameters)


def merge_devices(lines):
    """Lines of one subcircuit body with parallel fingers merged.

    Fingers merge where drain and source (in either order), gate, bulk, model, length,
    width and fingers agree. A finger entered source first has its drain and source
    areas exchanged. The merged device is one finger with m equal to their count and
    the mean of their areas, because the kit's devices scale every current and charge
    by m, while ng scales the junctions' gate edge by one finger only.
    """
    groups, order = {}, []
    for line in lines:
        found = device(line)
        if found is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        if "m" in parameters:
            raise MeasureError(f"{name} is already multiplied")
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in parameters or second in parameters:
                    parameters[first], parameters[second] = parameters.get(second, 0.0), parameters.get(first, 0.0)
        key = (drain, gate, source, bulk, model, *(parameters.get(entry) for entry in ("w", "l", "ng", "pre_layout")))
        if key in groups:
            group = groups[key]
            if set(group[1]) != set(parameters):
                raise MeasureError(f"{name}: parameters {sorted(parameters)} against {sorted(group[1])}")
            for entry in AREAS:
                if entry in parameters:
                    group[1][entry] += parameters[entry]
            group[2] += 1
        else:
            groups[key] = [name, dict(parameters), 1]
            order.append(key)

    merged_lines = []
    for entry in order:
        if isinstance(entry, str):
            merged_lines.append(entry)
            continue
        name, parameters, count = groups[entry]
        for area in AREAS:
            if area in parameters:
                parameters[area] /= count
        words = [f"{key}={parameters[key]:.10g}" for key in ("w", "l", "ng", *AREAS, "pre_layout")
                 if key in parameters]
        if count > 1:
            words.append(f"m={count}")
        merged_lines.append(" ".join([name, *entry[:5], *words]))
    return merged_lines


def merge_cell(text, cell):
    """The netlist text with the fingers inside subcircuit cell merged."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} subcircuits named {cell}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    if any(line.startswith("+") for line in lines[start + 1:end]):
        raise MeasureError(f"subcircuit {cell} has continuation lines")
    body = merge_devices(lines[start + 1:end])
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def nominal_netlist(header, netlist, folder, cell="anchron_fine"):
    """Path of the corner's netlist with the fingers of cell merged, written into folder.

    A header with mismatch models gets the netlist as it is, because each finger
    draws its own mismatch and a merged device would draw one.
    """
    if MISMATCH.search(Path(header).read_text(errors="replace")):
        return Path(netlist)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    merged = Path(folder) / f"netlist_{cell}_merged.spice"
    merged.write_text(merge_cell(text, cell))
    return merged

"""The extracted netlist of a drawn cell with its parallel fingers merged.

Magic writes every finger of a drawn device as a transistor of its own, so
the injection core comes out with about 2,400 of them and a tester line
takes minutes instead of seconds. Fingers with the same gate, bulk, model,
length and finger width between the same two nets are one device: they are
written as one instance with the summed width, ng fingers and the summed
junction areas and perimeters, each kept on the node it belongs to. A
finger whose four terminals are one net carries no current and is left
out. Capacitors, resistors and every other line pass unchanged.

Usage: python3 -m dawnreadout.extraction EXTRACTED.spice > MERGED.spice
"""
import re
import sys

from .command import run

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)$", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = _NUMBER.match(text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def _device(fields, number):
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ExtractionError(f"line {number}: parameter without a value: {field!r}")
        key, raw = field.split("=", 1)
        params[key.lower()] = raw
    missing = [key for key in SUMMED + ("l",) if key not in params]
    if missing:
        raise ExtractionError(f"line {number}: device {name} lacks " + ", ".join(missing))
    if "ng" in params or "m" in params:
        raise ExtractionError(f"line {number}: device {name} already has fingers or a multiplier")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """The netlist 'text' with the parallel fingers of every subcircuit merged."""
    out = []
    groups = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            if groups is not None:
                raise ExtractionError(f"line {number}: .subckt inside a subcircuit")
            groups = {}
            out.append(line)
            continue
        if head == ".ends":
            if groups is None:
                raise ExtractionError(f"line {number}: .ends outside a subcircuit")
            out.extend(_written(group) for group in groups.values())
            groups = None
            out.append(line)
            continue
        if groups is None or not head.startswith("x") or len(fields) < 6 or fields[5] not in MOS_MODELS:
            out.append(line)
            continue

        name, drain, gate, source, bulk, model, params = _device(fields, number)
        if drain == gate == source == bulk:
            continue
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (frozenset((drain, source)), gate, bulk, model, params["w"], fixed)
        group = groups.setdefault(key, {"name": name, "drain": drain, "source": source, "gate": gate,
                                        "bulk": bulk, "model": model, "fixed": fixed, "count": 0,
                                        **{k: 0.0 for k in SUMMED}})
        # a finger drawn the other way round puts its drain area on the group's source
        same_way = drain == group["drain"]
        group["w"] += value(params["w"])
        group["ad"] += value(params["ad" if same_way else "as"])
        group["as"] += value(params["as" if same_way else "ad"])
        group["pd"] += value(params["pd" if same_way else "ps"])
        group["ps"] += value(params["ps" if same_way else "pd"])
        group["count"] += 1
    if groups is not None:
        raise ExtractionError("the last subcircuit has no .ends")
    return "\n".join(out) + "\n"


def _written(group):
    summed = " ".join(f"{key}={group[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w"))
    fixed = " ".join(f"{key}={raw}" for key, raw in group["fixed"])
    return (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} {summed} {fixed} ng={group['count']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise ExtractionError("usage: python3 -m dawnreadout.extraction EXTRACTED.spice")
    try:
        with open(argv[0]) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractionError(f"cannot read {argv[0]}: {error.strerror}") from None
    sys.stdout.write(merge(text))


if __name__ == "__main__":
    run(main, "extraction merge", ExtractionError)

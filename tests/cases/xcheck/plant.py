"""DELIBERATE TEST BUGS: edits that tests/test_liberty_xcheck.py applies to a
COPY of a committed Liberty file (an entry multiplied by 2, two names swapped,
a minimum written where the maximum belongs), so that the independent
cross-check of that entry must reject the copy. Nothing in the product uses
this file."""
import re

from yokededge import liberty


def swap(text: str, a: str, b: str) -> str:
    """Every `a` becomes `b` and every `b` becomes `a` (both must occur)."""
    if a not in text or b not in text:
        raise ValueError(f"swap: {a!r} or {b!r} not in the text")
    mark = "\x00"
    return text.replace(a, mark).replace(b, a).replace(mark, b)


def scale(text: str, find, factor: float) -> str:
    """Multiply one number by `factor`; find(lib) -> (group, attribute name, k)
    names the k-th number of that attribute. Returns the edited copy's text."""
    lib = liberty.parse(text)
    group, name, k = find(lib)
    for n, it in enumerate(group.items):
        if it[0] in ("attr", "complex") and it[1] == name:
            if it[0] == "attr":
                group.items[n] = ("attr", name, f"{float(it[2]) * factor:.6g}")
            else:
                rows = [[float(x) for x in r.split(",")] for r in it[2]]
                width = len(rows[0])
                rows[k // width][k % width] *= factor
                group.items[n] = ("complex", name, [", ".join(f"{x:.6g}" for x in r) for r in rows])
            return dump(lib)
    raise ValueError(f"scale: no attribute {name} in {group.name}")


def set_attr(text: str, find, value: float) -> str:
    """Write `value` into one attribute; find(lib) -> (group, attribute name, 0)."""
    lib = liberty.parse(text)
    group, name, _ = find(lib)
    for n, it in enumerate(group.items):
        if it[0] == "attr" and it[1] == name:
            group.items[n] = ("attr", name, f"{value:.6g}")
            return dump(lib)
    raise ValueError(f"set_attr: no attribute {name} in {group.name}")


def _q(v: str) -> str:
    return v if re.fullmatch(r"[-+]?[0-9.]+(e[-+]?\d+)?|[A-Za-z_][\w.]*", v) else f'"{v}"'


def dump(g, ind: str = "") -> str:
    """Liberty text of a parsed group (comments are not kept)."""
    out = [f"{ind}{g.name} ({', '.join(g.args)}) {{"]
    for it in g.items:
        if it[0] == "attr":
            out.append(f"{ind}  {it[1]} : {_q(it[2])};")
        elif it[0] == "complex":
            out.append(f"{ind}  {it[1]} ({', '.join(_q(a) for a in it[2])});")
        else:
            out.append(dump(it[1], ind + "  "))
    out.append(f"{ind}}}")
    return "\n".join(out) + ("\n" if not ind else "")

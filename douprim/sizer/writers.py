"""Text writers shared by the cells' reports and design-file sections: the sizer's command, a
number in micro units, the design file's TOML pieces (an inline table of parameters, a list of
names, a cell's device tables) and a choice table (read back by douprim.sizer.data.read_table)."""
from __future__ import annotations

from dataclasses import fields


COMMAND = "python3 -m douprim.sizer"


def micro(x, unit=1e-6, fmt=".3g"):
    """x in micro units (or unit), as a report prints it."""
    return format(x / unit, fmt)


# -- the design file ------------------------------------------------------------------------------------
def inline_table(**kw) -> str:
    """A TOML inline table of a device's parameters."""
    parts = []
    for k, x in kw.items():
        if isinstance(x, str):
            parts.append(f'{k} = "{x}"')
        elif isinstance(x, (list, tuple)):
            parts.append(f"{k} = [{', '.join(str(i) for i in x)}]")
        elif isinstance(x, float):
            parts.append(f"{k} = {x:g}" if x != int(x) else f"{k} = {x:.1f}")
        else:
            parts.append(f"{k} = {x}")
    return "{" + ", ".join(parts) + "}"


def names_toml(names) -> str:
    """A TOML list of strings (a cell's ports)."""
    return f"[{', '.join(chr(34) + p + chr(34) for p in names)}]"


def device_tables(section: str, devices) -> list[str]:
    """The [[SECTION.device]] tables of a cell: one per (primitive, params, members), members as
    [instance name, [nets]]."""
    def members(ms):
        return "[" + ", ".join(f'["{n}", [{", ".join(chr(34) + x + chr(34) for x in nets)}]]' for n, nets in ms) + "]"
    lines = []
    for prim, params, ms in devices:
        lines += [f"[[{section}.device]]", f'primitive = "{prim}"', f"params = {params}", f"members = {members(ms)}", ""]
    return lines


def table_toml(name: str, note: str, obj) -> str:
    """A TOML table of a dataclass's fields (None as false, tuples as lists of floats)."""
    def value(x):
        if isinstance(x, str):
            return '"' + x + '"'
        if x is None:
            return "false"
        if isinstance(x, tuple):
            return "[" + ", ".join(repr(float(i)) for i in x) + "]"
        return repr(float(x)) if isinstance(x, float) else str(x)
    out = [f"[{name}]", f"# {note}"] + [f"{f.name} = {value(getattr(obj, f.name))}" for f in fields(obj)]
    return "\n".join(out) + "\n"

"""Write a whole Liberty library (header, templates, cells) from the cells'
characterisation results.

Units and thresholds follow the kit's own Liberty (sg13g2_stdcell): ns, pF, V;
delay at 50%, slew 20-80% with no derating.  Current in mA and leakage in nW.
Energies are in pJ (pF x V^2).  Nothing here measures: every number comes
from a result dictionary, and a missing entry is a LibertyError.
"""
from .grid import GRID, SLEW_HIGH, SLEW_LOW, DELAY_AT, template_name, templates

COMMAND = "python -m lark_prescaler.characterise"
DELAY_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(ValueError):
    """A result that cannot be written: missing, of the wrong shape or not a number."""


def _max_transition(kind: dict, grid, where: str) -> float:
    """An input pin's max_transition: its description's, within the grid, or
    the grid's largest transition."""
    limit = kind.get("max_transition", grid.transitions[-1])
    if not grid.transitions[0] <= limit <= grid.transitions[-1]:
        raise LibertyError(f"{where}: max_transition {limit} ns is outside the grid's "
                           f"transitions {grid.transitions[0]} to {grid.transitions[-1]} ns")
    return limit


def num(v) -> str:
    if not isinstance(v, (int, float)) or isinstance(v, bool) or v != v or v in (float("inf"), float("-inf")):
        raise LibertyError(f"{v!r} is not a finite number")
    s = f"{v:.6g}"
    return "0" if s == "-0" else s


def _index(values) -> str:
    return '"' + ", ".join(num(v) for v in values) + '"'


def _table(name: str, template: str, indices, values, ind: str) -> list:
    """A table group; values are rows over index_1 (2-D) or a list (1-D)."""
    L = [f"{ind}{name} ({template}) {{"]
    for k, idx in enumerate(indices, 1):
        L.append(f"{ind}  index_{k} ({_index(idx)});")
    if len(indices) == 1:
        if len(values) != len(indices[0]):
            raise LibertyError(f"{name}: {len(values)} values for {len(indices[0])} index points")
        L.append(f"{ind}  values ({_index(values)});")
    else:
        if len(values) != len(indices[0]) or any(len(r) != len(indices[1]) for r in values):
            raise LibertyError(f"{name}: table does not fit its {len(indices[0])} x "
                               f"{len(indices[1])} indices")
        rows = [f"{ind}    {_index(r)}" for r in values]
        L.append(f"{ind}  values ( \\")
        L += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        L.append(f"{ind}  );")
    L.append(f"{ind}}}")
    return L


def header(lib_name: str, corner, grids=(GRID,)) -> list:
    c = corner
    L = [
        f"/* {lib_name}: Liberty of the lark-prescaler cells at corner {c.name}",
        f"   (mos_{c.process}, {c.vdd:.2f} V, {c.temp:g} C).",
        f"   Generated file: written by `{COMMAND} --corner {c.name}` from ngspice",
        "   runs on the extracted netlists (build/extracted/CELL.spice, `make extract`).",
        "   Do not edit; rebuild it with that command. */",
        f"library ({lib_name}) {{",
        f'  comment : "lark-prescaler, corner {c.name}: written by {COMMAND} --corner {c.name}";',
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1,pf);",
    ]
    pct = {"input_threshold_pct": DELAY_AT, "output_threshold_pct": DELAY_AT,
           "slew_lower_threshold_pct": SLEW_LOW, "slew_upper_threshold_pct": SLEW_HIGH}
    for k, v in pct.items():
        for edge in ("rise", "fall"):
            L.append(f"  {k}_{edge} : {num(100 * v)};")
    L += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {num(c.temp)};",
        f"  nom_voltage : {num(c.vdd)};",
        f"  operating_conditions ({lib_name}) {{",
        "    process : 1;",
        f"    temperature : {num(c.temp)};",
        f"    voltage : {num(c.vdd)};",
        "  }",
        f"  default_operating_conditions : {lib_name};",
        f"  default_max_transition : {num(grids[0].transitions[-1])};",
    ]
    seen = {}
    for grid in grids:
        for name, template in templates(grid).items():
            if seen.setdefault(name, template) != template:
                raise LibertyError(f"two grids give template {name} different indices")
    for name, (group, variables, indices) in seen.items():
        L.append(f"  {group} ({name}) {{")
        for k, var in enumerate(variables, 1):
            L.append(f"    variable_{k} : {var};")
        for k, idx in enumerate(indices, 1):
            L.append(f"    index_{k} ({_index(idx)});")
        L.append("  }")
    return L


def _need(d: dict, key: str, where: str):
    if key not in d:
        raise LibertyError(f"{where}: no {key}")
    return d[key]


def _quoted(s: str) -> str:
    if '"' in s:
        raise LibertyError(f"{s!r} holds a quote")
    return f'"{s}"'


def cell_group(result: dict, static: dict, grid=GRID) -> list:
    """One cell.  static: the cell module's LIBERTY (state group, pin kinds)."""
    name = _need(result, "cell", "result")
    ind = "    "
    L = [f"  cell ({name}) {{", f"{ind}area : {num(_need(result, 'area', name))};"]
    leak = result.get("leakage")
    if leak:
        L.append(f"{ind}cell_leakage_power : {num(sum(leak.values()) / len(leak))};")
        for when, v in leak.items():
            L += [f"{ind}leakage_power () {{", f"{ind}  when : {_quoted(when)};",
                  f"{ind}  value : {num(v)};", f"{ind}}}"]
    if static.get("state"):
        L += [ind + line for line in static["state"].splitlines()]
    delay_t, energy_t = template_name("delay", grid), template_name("energy", grid)
    passive_t = template_name("passive", grid)
    cons_t, mpw_t = template_name("constraint", grid), template_name("mpw", grid)
    pins = _need(static, "pins", name)
    found = result.get("pins", {})
    for pin, kind in pins.items():
        got = found.get(pin, {})
        L.append(f"{ind}pin ({pin}) {{")
        p = ind + "  "
        L.append(f"{p}direction : {kind['direction']};")
        if kind.get("clock"):
            L.append(f"{p}clock : true;")
        for key in ("function", "state_function", "internal_node"):
            if key in kind:
                L.append(f"{p}{key} : {_quoted(kind[key])};")
        if kind["direction"] == "input":
            rc = _need(got, "rise_capacitance", f"{name} pin {pin}")
            fc = _need(got, "fall_capacitance", f"{name} pin {pin}")
            L += [f"{p}capacitance : {num((rc + fc) / 2)};",
                  f"{p}rise_capacitance : {num(rc)};", f"{p}fall_capacitance : {num(fc)};",
                  f"{p}max_transition : {num(_max_transition(kind, grid, f'{name} pin {pin}'))};"]
        if "max_capacitance" in got:
            L.append(f"{p}max_capacitance : {num(got['max_capacitance'])};")
        for arc in result.get("arcs", []):
            if arc["pin"] != pin:
                continue
            where = f"{name} {arc['related_pin']} -> {pin}"
            L += [f"{p}timing () {{", f"{p}  related_pin : {_quoted(arc['related_pin'])};",
                  f"{p}  timing_type : {arc['timing_type']};",
                  f"{p}  timing_sense : {arc['timing_sense']};"]
            if arc.get("when"):
                L.append(f"{p}  when : {_quoted(arc['when'])};")
                L.append(f"{p}  sdf_cond : {_quoted(arc['sdf_cond'])};")
            for key in DELAY_KEYS:
                L += _table(key, delay_t, (grid.transitions, grid.loads),
                            _need(arc, key, where), p + "  ")
            L.append(f"{p}}}")
        for con in result.get("constraints", []):
            if con["pin"] != pin:
                continue
            where = f"{name} {con['timing_type']} {pin}"
            L += [f"{p}timing () {{", f"{p}  related_pin : {_quoted(con['related_pin'])};",
                  f"{p}  timing_type : {con['timing_type']};"]
            one_d = con["timing_type"] == "min_pulse_width"
            for key in ("rise_constraint", "fall_constraint"):
                if key not in con:
                    continue
                if one_d:
                    L += _table(key, mpw_t, (grid.constraint,), con[key], p + "  ")
                else:
                    L += _table(key, cons_t, (grid.constraint, grid.constraint), con[key], p + "  ")
            L.append(f"{p}}}")
        for arc in result.get("arcs", []):
            if arc["pin"] != pin or "rise_power" not in arc:
                continue
            where = f"{name} {arc['related_pin']} -> {pin} energy"
            L += [f"{p}internal_power () {{", f"{p}  related_pin : {_quoted(arc['related_pin'])};"]
            if arc.get("when"):
                L.append(f"{p}  when : {_quoted(arc['when'])};")
            for key in ("rise_power", "fall_power"):
                L += _table(key, energy_t, (grid.transitions, grid.loads),
                            _need(arc, key, where), p + "  ")
            L.append(f"{p}}}")
        for pw in got.get("passive_power", []):
            L.append(f"{p}internal_power () {{")
            if pw.get("when"):
                L.append(f"{p}  when : {_quoted(pw['when'])};")
            for key in ("rise_power", "fall_power"):
                L += _table(key, passive_t, (grid.transitions,), _need(pw, key, f"{name} {pin}"),
                            p + "  ")
            L.append(f"{p}}}")
        L.append(f"{ind}}}")
    L.append("  }")
    return L


def library(lib_name: str, corner, cells, grid=GRID) -> str:
    """cells: (result, static) pairs in library order; a cell whose static
    names a grid has its tables on that grid, the others on `grid`."""
    grids = [grid] + [s["grid"] for _, s in cells if s.get("grid") not in (None, grid)]
    L = header(lib_name, corner, tuple(dict.fromkeys(grids)))
    for result, static in cells:
        L += cell_group(result, static, static.get("grid", grid))
    L.append("}")
    return "\n".join(L) + "\n"

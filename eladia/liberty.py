# ----------------------------------------------------------------------
# liberty.py   Liberty writer and reader of the eladia cells
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import cells as cell_table

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINTS  = ("setup_rising", "hold_rising")
FIELDS       = ("cell", "area", "corner", "slews", "loads", "arcs", "constraints",
                "capacitance", "leakage", "energy")
CORNER       = ("name", "process", "vdd", "temp")

# Slew and delay thresholds in % of the swing
SLEW_LOWER = 20
SLEW_UPPER = 80
DELAY      = 50

STATE, STATE_N = "IQ", "IQ_N"


class FiguresError(ValueError):
    pass


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _index(values, where):
    if not isinstance(values, list) or not values:
        raise FiguresError(f"{where} must be a non-empty list")
    found = [_number(value, f"{where}[{at}]") for at, value in enumerate(values)]
    if any(b <= a for a, b in zip(found, found[1:])) or found[0] < 0:
        raise FiguresError(f"{where} must rise from zero or more")
    return found


def _depth(value):
    depth = 0
    while isinstance(value, list) and value:
        depth, value = depth + 1, value[0]
    return depth


def _checked(value, shape, where):
    if not shape:
        return _number(value, where)
    if not isinstance(value, list) or len(value) != shape[0]:
        raise FiguresError(f"{where} must be a list of {shape[0]}, as its index is")
    return [_checked(each, shape[1:], f"{where}[{at}]") for at, each in enumerate(value)]


def _largest(tables):
    if isinstance(tables[0], list):
        return [_largest(list(column)) for column in zip(*tables)]
    return max(tables)


def _worst(value, shape, where):
    """The table of this shape, or the element-wise largest of a list of such tables."""
    if _depth(value) == len(shape) + 1:
        return _largest([_checked(each, shape, f"{where}[{at}]") for at, each in enumerate(value)])
    return _checked(value, shape, where)


def _per_slew(value, slews, where):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return [_number(value, where)] * len(slews)
    return _worst(value, (len(slews),), where)


def _constraint(value, slews, where):
    """{"rise": values, "fall": values}, one value for each PC slew."""
    if isinstance(value, dict):
        if set(value) != {"rise", "fall"}:
            raise FiguresError(f"{where} must hold rise and fall, and holds {sorted(value)}")
        return {edge: _per_slew(value[edge], slews, f"{where}.{edge}") for edge in ("rise", "fall")}
    found = _per_slew(value, slews, where)
    return {"rise": found, "fall": found}


def _corner(corner, name):
    if not isinstance(corner, dict) or (missing := [key for key in CORNER if key not in corner]):
        raise FiguresError(f"{name}: corner must hold {', '.join(CORNER)}")
    return {"name": str(corner["name"]), "process": str(corner["process"]),
            "vdd": _number(corner["vdd"], f"{name}: corner.vdd"),
            "temp": _number(corner["temp"], f"{name}: corner.temp")}


def _leakage(leakage, cell):
    if not leakage:
        raise FiguresError(f"{cell.name}: leakage must give at least one condition")
    pins = set(cell.ports)
    for when in leakage:
        if unknown := set(re.findall(r"[A-Za-z_]\w*", when)) - pins:
            raise FiguresError(f"{cell.name}: leakage condition {when!r} names {', '.join(sorted(unknown))}")
    return {when: _number(value, f"{cell.name}: leakage[{when!r}]") for when, value in leakage.items()}


def figures(given):
    """The checked and reduced figures of one cell; any missing or garbled field is an error."""
    if not isinstance(given, dict):
        raise FiguresError("the figures of a cell must be a dict")
    if _static(given.get("cell")):
        return latch_figures(given)
    if missing := [key for key in FIELDS if key not in given]:
        raise FiguresError(f"the figures lack {', '.join(missing)}")
    if extra := sorted(set(given) - set(FIELDS)):
        raise FiguresError(f"the figures hold unknown fields {', '.join(extra)}")

    try:
        cell = cell_table.cell(given["cell"])
    except cell_table.UnknownCell as error:
        raise FiguresError(error.args[0]) from None
    name = cell.name
    corner = _corner(given["corner"], name)

    for key in ("arcs", "constraints", "capacitance", "leakage", "energy"):
        if not isinstance(given[key], dict):
            raise FiguresError(f"{name}: {key} must be a dict")

    slews = _index(given["slews"], f"{name}: slews")
    loads = _index(given["loads"], f"{name}: loads")

    arcs = {}
    for pin in cell.outputs:
        found = given["arcs"].get(pin)
        if not isinstance(found, dict):
            raise FiguresError(f"{name}: arcs has no tables for {pin}")
        if missing := [key for key in DELAY_TABLES if key not in found]:
            raise FiguresError(f"{name}: arcs.{pin} lacks {', '.join(missing)}")
        arcs[pin] = {key: _worst(found[key], (len(slews), len(loads)), f"{name}: arcs.{pin}.{key}")
                     for key in DELAY_TABLES}

    rails = list(cell.inputs)
    constraints = {}
    for pin in rails:
        found = given["constraints"].get(pin)
        if not isinstance(found, dict) or (missing := [key for key in CONSTRAINTS if key not in found]):
            raise FiguresError(f"{name}: constraints of {pin} must hold {', '.join(CONSTRAINTS)}")
        constraints[pin] = {key: _constraint(found[key], slews, f"{name}: constraints.{pin}.{key}")
                            for key in CONSTRAINTS}

    capacitance = {}
    for pin in rails + ["PC"]:
        if pin not in given["capacitance"]:
            raise FiguresError(f"{name}: capacitance has no {pin}")
        capacitance[pin] = _number(given["capacitance"][pin], f"{name}: capacitance.{pin}")

    leakage = _leakage(given["leakage"], cell)

    if set(given["energy"]) != {"PC"}:
        raise FiguresError(f"{name}: energy must hold PC alone")
    energy = _per_slew(given["energy"]["PC"], slews, f"{name}: energy.PC")

    if unknown := sorted(set(given["arcs"]) - set(cell.outputs)):
        raise FiguresError(f"{name}: arcs names {', '.join(unknown)}, which are no outputs")
    if unknown := sorted(set(given["constraints"]) - set(rails)):
        raise FiguresError(f"{name}: constraints names {', '.join(unknown)}, which are no input rails")
    if unknown := sorted(set(given["capacitance"]) - set(rails) - {"PC"}):
        raise FiguresError(f"{name}: capacitance names {', '.join(unknown)}, which are no inputs")

    return {"cell": cell, "area": _number(given["area"], f"{name}: area"), "corner": corner,
            "slews": slews, "loads": loads, "arcs": arcs, "constraints": constraints,
            "capacitance": capacitance, "leakage": leakage, "energy": energy}


# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------

def _value(number):
    text = f"{number:.6g}"
    return "0" if text == "-0" else text


def _row(values):
    return '"' + ", ".join(map(_value, values)) + '"'


def _table(kind, template, indexes, values, depth):
    pad = "    " * depth
    lines = [f"{pad}{kind} (\"{template}\") {{"]
    lines += [f"{pad}    index_{at} ({_row(index)});" for at, index in enumerate(indexes, 1)]
    rows = [_row(row) for row in (values if isinstance(values[0], list) else [values])]
    first = f"{pad}    values ("
    lines += [f"{first}{rows[0]}" + (", \\" if len(rows) > 1 else ");")]
    lines += [" " * len(first) + row + (", \\" if at < len(rows) - 1 else ");") for at, row in enumerate(rows[1:], 1)]
    return lines + [f"{pad}}}"]


def _attributes(pairs, depth):
    pad = "    " * depth
    width = max(len(key) for key, _ in pairs)
    return [f"{pad}{key:<{width}} : {value};" for key, value in pairs]


def delay_template(slews, loads):
    return f"eladia_delay_{len(slews)}x{len(loads)}"


def constraint_template(slews):
    return f"eladia_constraint_{len(slews)}"


def energy_template(slews):
    return f"eladia_energy_{len(slews)}"


def output_function(pin):
    state = STATE if pin == "Y" else STATE_N
    return f"{state} & PC"


def cell_text(given):
    """The Liberty group of one cell at one corner."""
    return "\n".join(_cell_lines(figures(given)))


def _supplies():
    lines = []
    for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                            ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        pairs = [("pg_type", f'"{kind}"'), ("voltage_name", f'"{pin}"')]
        pairs += [("related_bias_pin", f'"{bias}"')] if bias else [("physical_connection", '"device_layer"')]
        lines += [f"    pg_pin (\"{pin}\") {{", *_attributes(pairs, 2), "    }"]
    return lines


def _opening(found):
    """A cell group's name, area and leakage by state."""
    leakage = found["leakage"]
    lines = [f"cell (\"{found['cell'].name}\") {{"]
    lines += _attributes([("area", _value(found["area"])),
                          ("cell_leakage_power", _value(sum(leakage.values()) / len(leakage)))], 1)
    for when, value in leakage.items():
        lines += ["    leakage_power () {", *_attributes([("when", f'"{when}"'), ("value", _value(value))], 2), "    }"]
    return lines


def _cell_lines(found):
    if "PC" not in found["cell"].ports:
        return _latch_lines(found)
    cell, slews, loads = found["cell"], found["slews"], found["loads"]
    data = cell.function.split("=", 1)[1].strip()

    lines = _opening(found)

    # Store
    lines += [f"    ff (\"{STATE}\", \"{STATE_N}\") {{",
              *_attributes([("clocked_on", '"PC"'), ("next_state", f'"{data}"')], 2), "    }"]

    lines += _supplies()

    # Input rails
    for pin in cell.inputs:
        lines += [f"    pin (\"{pin}\") {{",
                  *_attributes([("direction", '"input"'), ("capacitance", _value(found["capacitance"][pin])),
                                ("related_ground_pin", '"VGND"'), ("related_power_pin", '"VPWR"')], 2)]
        for kind, edges in found["constraints"][pin].items():
            lines += ["        timing () {",
                      *_attributes([("related_pin", '"PC"'), ("timing_type", f'"{kind}"')], 3)]
            for edge in ("rise", "fall"):
                lines += _table(f"{edge}_constraint", constraint_template(slews), [slews], edges[edge], 3)
            lines += ["        }"]
        lines += ["    }"]

    # Power-clock
    # The energy of one PC cycle is booked half on each edge, so that a
    # tool summing rise and fall over a cycle gets the whole of it.
    half = [value / 2 for value in found["energy"]]
    lines += ["    pin (\"PC\") {",
              *_attributes([("direction", '"input"'), ("clock", '"true"'), ("capacitance", _value(found["capacitance"]["PC"])),
                            ("related_ground_pin", '"VGND"'), ("related_power_pin", '"VPWR"')], 2),
              "        internal_power () {",
              *_table("rise_power", energy_template(slews), [slews], half, 3),
              *_table("fall_power", energy_template(slews), [slews], half, 3),
              "        }",
              "    }"]

    # Outputs
    for pin in cell.outputs:
        arcs = found["arcs"][pin]
        lines += [f"    pin (\"{pin}\") {{",
                  *_attributes([("direction", '"output"'), ("function", f'"{output_function(pin)}"'),
                                ("related_ground_pin", '"VGND"'), ("related_power_pin", '"VPWR"'),
                                ("max_capacitance", _value(loads[-1]))], 2)]
        for kind, edge in (("rising_edge", "rise"), ("falling_edge", "fall")):
            lines += ["        timing () {", *_attributes([("related_pin", '"PC"'), ("timing_type", f'"{kind}"')], 3)]
            for form in (f"cell_{edge}", f"{edge}_transition"):
                lines += _table(form, delay_template(slews, loads), [slews, loads], arcs[form], 3)
            lines += ["        }"]
        lines += ["    }"]

    return lines + ["}"]


# ----------------------------------------------------------------------
# Sense latch
# ----------------------------------------------------------------------

LATCH_FIELDS = ("cell", "area", "corner", "slews", "loads", "arcs", "capacitance", "leakage", "energy")


def _static(name):
    """Whether a name is a cell of the table with no PC."""
    return isinstance(name, str) and name in cell_table.BY_NAME and "PC" not in cell_table.BY_NAME[name].ports


def sense_pins(cell):
    """(preset, clear): the true rail of the pair sets the latch and its complement clears it."""
    true = [pin for pin in cell.inputs if not pin.endswith("_N")]
    if len(true) != 1 or set(cell.inputs) != {true[0], true[0] + "_N"} or cell.outputs != ("Y",):
        raise FiguresError(f"{cell.name} is no sense latch with one input pair and output Y")
    return true[0], true[0] + "_N"


def power_template(slews, loads):
    return f"eladia_power_{len(slews)}x{len(loads)}"


def latch_figures(given):
    """The checked figures of a cell with no PC, modelled as a latch with preset and clear."""
    if missing := [key for key in LATCH_FIELDS if key not in given]:
        raise FiguresError(f"the figures lack {', '.join(missing)}")
    if extra := sorted(set(given) - set(LATCH_FIELDS)):
        raise FiguresError(f"the figures hold unknown fields {', '.join(extra)}")
    cell = cell_table.cell(given["cell"])
    name = cell.name
    preset, clear = sense_pins(cell)
    corner = _corner(given["corner"], name)
    for key in ("arcs", "capacitance", "leakage", "energy"):
        if not isinstance(given[key], dict):
            raise FiguresError(f"{name}: {key} must be a dict")

    slews = _index(given["slews"], f"{name}: slews")
    loads = _index(given["loads"], f"{name}: loads")
    shape = (len(slews), len(loads))

    arcs = {}
    for pin, edge in ((preset, "rise"), (clear, "fall")):
        found = given["arcs"].get(pin)
        tables = (f"cell_{edge}", f"{edge}_transition")
        if not isinstance(found, dict) or set(found) != set(tables):
            raise FiguresError(f"{name}: arcs.{pin} must hold {' and '.join(tables)}")
        arcs[pin] = {key: _worst(found[key], shape, f"{name}: arcs.{pin}.{key}") for key in tables}

    # Energy of Y by slew and load, of each rail by slew
    energy = {}
    for pin, size in (("Y", shape), (preset, shape[:1]), (clear, shape[:1])):
        found = given["energy"].get(pin)
        if not isinstance(found, dict) or set(found) != {"rise", "fall"}:
            raise FiguresError(f"{name}: energy.{pin} must hold rise and fall")
        energy[pin] = {edge: _worst(found[edge], size, f"{name}: energy.{pin}.{edge}") for edge in ("rise", "fall")}

    for key, known in (("arcs", {preset, clear}), ("capacitance", {preset, clear}), ("energy", set(energy))):
        if unknown := sorted(set(given[key]) - known):
            raise FiguresError(f"{name}: {key} names {', '.join(unknown)}, which it cannot hold")

    capacitance = {}
    for pin in (preset, clear):
        if pin not in given["capacitance"]:
            raise FiguresError(f"{name}: capacitance has no {pin}")
        capacitance[pin] = _number(given["capacitance"][pin], f"{name}: capacitance.{pin}")

    return {"cell": cell, "area": _number(given["area"], f"{name}: area"), "corner": corner,
            "slews": slews, "loads": loads, "arcs": arcs, "capacitance": capacitance,
            "leakage": _leakage(given["leakage"], cell), "energy": energy}


def _latch_lines(found):
    cell, slews, loads = found["cell"], found["slews"], found["loads"]
    preset, clear = sense_pins(cell)

    lines = _opening(found)

    # Both rails high is outside the legal inputs. The transistors then
    # give Y = 1, which the two variables state.
    lines += [f"    latch (\"{STATE}\", \"{STATE_N}\") {{",
              *_attributes([("preset", f'"{preset}"'), ("clear", f'"{clear}"'),
                            ("clear_preset_var1", "H"), ("clear_preset_var2", "L")], 2), "    }"]
    lines += _supplies()

    # Input rails
    for pin in (preset, clear):
        lines += [f"    pin (\"{pin}\") {{",
                  *_attributes([("direction", '"input"'), ("capacitance", _value(found["capacitance"][pin])),
                                ("related_ground_pin", '"VGND"'), ("related_power_pin", '"VPWR"')], 2),
                  "        internal_power () {",
                  *_table("rise_power", energy_template(slews), [slews], found["energy"][pin]["rise"], 3),
                  *_table("fall_power", energy_template(slews), [slews], found["energy"][pin]["fall"], 3),
                  "        }",
                  "    }"]

    # Output
    lines += ["    pin (\"Y\") {",
              *_attributes([("direction", '"output"'), ("function", f'"{STATE}"'),
                            ("related_ground_pin", '"VGND"'), ("related_power_pin", '"VPWR"'),
                            ("max_capacitance", _value(loads[-1]))], 2)]
    for pin, kind, sense, edge in ((preset, "preset", "positive_unate", "rise"),
                                   (clear, "clear", "negative_unate", "fall")):
        lines += ["        timing () {",
                  *_attributes([("related_pin", f'"{pin}"'), ("timing_sense", f'"{sense}"'),
                                ("timing_type", f'"{kind}"')], 3)]
        for form in (f"cell_{edge}", f"{edge}_transition"):
            lines += _table(form, delay_template(slews, loads), [slews, loads], found["arcs"][pin][form], 3)
        lines += ["        }"]
    # signoff finds no input sequence that shows an energy of Y related to
    # one rail, which sets Y and never clears it, so Y's group names none.
    lines += ["        internal_power () {",
              *_table("rise_power", power_template(slews, loads), [slews, loads], found["energy"]["Y"]["rise"], 3),
              *_table("fall_power", power_template(slews, loads), [slews, loads], found["energy"]["Y"]["fall"], 3),
              "        }",
              "    }"]

    return lines + ["}"]


def library_text(cells):
    """A whole library at one corner: header, templates and each cell."""
    if not cells:
        raise FiguresError("a library needs at least one cell")
    found = [figures(given) for given in cells]
    corners = {tuple(sorted(each["corner"].items())) for each in found}
    if len(corners) != 1:
        raise FiguresError("the cells of one library must share one corner")
    if len({each["cell"].name for each in found}) != len(found):
        raise FiguresError("a cell is given twice")
    corner = found[0]["corner"]
    name = f"eladia__{corner['name']}"

    lines = [f"/* {name}: generated by eladia.liberty from the characterised figures */",
             f"library (\"{name}\") {{",
             "    technology (\"cmos\");"]
    lines += _attributes([("delay_model", '"table_lookup"'),
                          ("time_unit", '"1ns"'),
                          ("voltage_unit", '"1V"'),
                          ("current_unit", '"1mA"'),
                          ("leakage_power_unit", '"1nW"'),
                          ("pulling_resistance_unit", '"1kohm"')], 1)
    lines += ["    capacitive_load_unit (1, \"pf\");"]
    lines += _attributes([("nom_process", "1"),
                          ("nom_temperature", _value(corner["temp"])),
                          ("nom_voltage", _value(corner["vdd"])),
                          ("default_operating_conditions", f'"{corner["name"]}"'),
                          ("input_threshold_pct_rise", str(DELAY)),
                          ("input_threshold_pct_fall", str(DELAY)),
                          ("output_threshold_pct_rise", str(DELAY)),
                          ("output_threshold_pct_fall", str(DELAY)),
                          ("slew_lower_threshold_pct_rise", str(SLEW_LOWER)),
                          ("slew_lower_threshold_pct_fall", str(SLEW_LOWER)),
                          ("slew_upper_threshold_pct_rise", str(SLEW_UPPER)),
                          ("slew_upper_threshold_pct_fall", str(SLEW_UPPER)),
                          ("slew_derate_from_library", "1"),
                          ("default_max_transition", _value(max(each["slews"][-1] for each in found)))], 1)

    # Conditions
    lines += [f"    operating_conditions (\"{corner['name']}\") {{",
              *_attributes([("process", "1"), ("temperature", _value(corner["temp"])),
                            ("voltage", _value(corner["vdd"])), ("tree_type", '"balanced_tree"')], 2),
              "    }"]
    for pin, volts in (("VGND", 0), ("VNB", 0), ("VPB", corner["vdd"]), ("VPWR", corner["vdd"])):
        lines += [f"    voltage_map (\"{pin}\", {_value(volts)});"]

    # Templates
    made = {}
    for each in found:
        slews, loads = each["slews"], each["loads"]
        made[delay_template(slews, loads)] = ("lu_table_template", [("input_net_transition", len(slews)),
                                                                    ("total_output_net_capacitance", len(loads))])
        made[energy_template(slews)] = ("power_lut_template", [("input_transition_time", len(slews))])
        if "PC" in each["cell"].ports:
            made[constraint_template(slews)] = ("lu_table_template", [("related_pin_transition", len(slews))])
        else:
            made[power_template(slews, loads)] = ("power_lut_template", [("input_transition_time", len(slews)),
                                                                         ("total_output_net_capacitance", len(loads))])
    for template, (kind, variables) in sorted(made.items()):
        lines += [f"    {kind} (\"{template}\") {{"]
        lines += [f"        variable_{at} : {variable};" for at, (variable, _) in enumerate(variables, 1)]
        lines += [f"        index_{at} ({_row(range(1, count + 1))});" for at, (_, count) in enumerate(variables, 1)]
        lines += ["    }"]

    for each in found:
        lines += [""] + ["    " + line for line in _cell_lines(each)]
    lines += ["}", ""]
    return "\n".join(lines)


def write_library(path, cells):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(cells))
    return path


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, names, parent=None):
        self.kind, self.names, self.parent = kind, names, parent
        self.attributes, self.groups = {}, []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def numbers(self, key):
        text = self.attributes.get(key)
        if text is None:
            raise LibertyError(f"{self.kind} {self.name} has no {key}")
        try:
            return [float(word) for word in re.findall(r"[^\s,\"\\]+", text)]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} is not made of numbers") from None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"cannot read the Liberty text at {text[at:at + 40]!r}")
            return
        at = match.end()
        if match[1] or match[2]:
            continue
        yield match[3] or match[4] or match[5]


def read(text):
    """The library group of a Liberty text: groups, simple attributes and the arguments of complex ones."""
    try:
        return _parse(list(_tokens(text)))
    except LibertyError:
        raise
    except (ValueError, IndexError):
        raise LibertyError("the Liberty text ends inside a statement") from None


def _parse(tokens):
    root, stack, at = None, [], 0
    while at < len(tokens):
        word = tokens[at]
        if word == "}":
            if not stack:
                raise LibertyError("a brace closes no group")
            stack.pop()
            at += 1
            continue
        if at + 1 < len(tokens) and tokens[at + 1] == ":":
            end = tokens.index(";", at)
            if stack:
                stack[-1].attributes[word] = " ".join(tokens[at + 2:end]).strip('"')
            at = end + 1
            continue
        if at + 1 < len(tokens) and tokens[at + 1] == "(":
            close = tokens.index(")", at)
            arguments = [token.strip('"') for token in tokens[at + 2:close] if token != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else ";"
            if after == "{":
                group = Group(word, arguments, stack[-1] if stack else None)
                if stack:
                    stack[-1].groups.append(group)
                else:
                    root = group
                stack.append(group)
                at = close + 2
            else:
                if stack:
                    stack[-1].attributes[word] = ", ".join(arguments)
                at = close + 2 if after == ";" else close + 1
            continue
        raise LibertyError(f"cannot read the Liberty text near {' '.join(tokens[at:at + 6])!r}")
    if stack or root is None:
        raise LibertyError("the Liberty text ends inside a group, or holds none")
    return root

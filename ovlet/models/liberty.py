from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from ovlet.kit import HEADER_KEYS, _unit_scale

COPIED_HEADER = tuple(key for key in HEADER_KEYS if key != "capacitive_load_unit")
QUOTED = {"time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"}

TABLE_NAMES = {
    "rise": ("cell_rise", "rise_transition"),
    "fall": ("cell_fall", "fall_transition"),
}


def library_name(cell, corner):
    return f"ovlet_{cell}_{corner}"


def _number(value):
    return f"{float(value):.7g}"


def _row(values):
    return EscapedString(", ".join(_number(x) for x in values))


def _array(values):
    values = np.atleast_2d(np.asarray(values, dtype=float))
    return [_row(row) for row in values]


def _quoted(text):
    return EscapedString(text)


TEMPLATE_KINDS = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "constraint": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
    "energy": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
}


class Templates:
    """One template per kind and index size, named after both."""

    def __init__(self):
        self.groups = {}

    def name(self, index_1, index_2, kind="delay"):
        group_name, variables = TEMPLATE_KINDS[kind]
        size = f"{len(index_1)}x{len(index_2)}" if index_2 is not None else f"{len(index_1)}"
        name = f"{kind}_{size}"
        if name not in self.groups:
            attributes = [Attribute("variable_1", variables[0])]
            if index_2 is not None:
                attributes.append(Attribute("variable_2", variables[1]))
            attributes.append(Attribute("index_1", _array(index_1)))
            if index_2 is not None:
                attributes.append(Attribute("index_2", _array(index_2)))
            self.groups[name] = Group(group_name, [name], attributes)
        return name


def _table(kind, template, index_1, index_2, values):
    attributes = [Attribute("index_1", _array(index_1))]
    if index_2 is not None:
        attributes.append(Attribute("index_2", _array(index_2)))
    attributes.append(Attribute("values", _array(values)))
    return Group(kind, [template], attributes)


def energy_scale(header):
    """Liberty's energy unit in J: the voltage unit squared times the load unit."""
    volts = _unit_scale(header.attributes["voltage_unit"], "v")
    return volts * volts * header.cap_scale


def constraint_groups(tables, templates):
    """Timing groups of one constrained pin, one a related pin and timing type."""
    grouped = {}
    for table in tables:
        grouped.setdefault((table.related_pin, table.timing_type), []).append(table)
    groups = []
    for (related, timing_type) in sorted(grouped):
        group = Group("timing", [], [
            Attribute("related_pin", _quoted(related)),
            Attribute("timing_type", timing_type),
        ])
        for table in sorted(grouped[(related, timing_type)], key=lambda t: t.edge != "rise"):
            template = templates.name(table.index_1, table.index_2, "constraint")
            group.groups.append(_table(f"{table.edge}_constraint", template, table.index_1, table.index_2,
                                       table.values))
        groups.append(group)
    return groups


def power_groups(tables, header, templates):
    """internal_power groups; energies are kept in fJ and written in Liberty's unit."""
    factor = 1e-15 / energy_scale(header)
    groups = []
    for table in sorted(tables, key=lambda t: (t.related_pin or "", t.when or "")):
        group = Group("internal_power", [], [])
        if table.related_pin:
            group.attributes.append(Attribute("related_pin", _quoted(table.related_pin)))
        if table.when:
            group.attributes.append(Attribute("when", _quoted(table.when)))
        template = templates.name(table.index_1, table.index_2, "energy")
        for edge in ("rise", "fall"):
            values = getattr(table, edge)
            if values is not None:
                group.groups.append(_table(f"{edge}_power", template, table.index_1, table.index_2,
                                           np.asarray(values) * factor))
        groups.append(group)
    return groups


def leakage_groups(result, header):
    factor = 1e-12 / _unit_scale(header.attributes["leakage_power_unit"], "w")
    attributes = [Attribute("cell_leakage_power", _number(result.cell_leakage * factor))]
    groups = [Group("leakage_power", [], [Attribute("when", _quoted(state["when"])),
                                          Attribute("value", _number(state["power_pw"] * factor))])
              for state in result.leakage]
    return attributes, groups


def timing_group(tables, header, templates):
    """One timing group from the ECSM tables of a single arc and condition."""
    first = tables[0]
    attributes = [
        Attribute("related_pin", _quoted(first.related_pin)),
        Attribute("timing_sense", first.timing_sense),
        Attribute("timing_type", first.timing_type),
    ]
    if first.when:
        attributes.append(Attribute("when", _quoted(first.when)))
        attributes.append(Attribute("sdf_cond", _quoted(sdf_condition(first.when))))
    group = Group("timing", [], attributes)
    for table in sorted(tables, key=lambda t: t.output_edge != "rise"):
        edge = table.output_edge
        lower = header.pct(f"slew_lower_threshold_pct_{edge}")
        upper = header.pct(f"slew_upper_threshold_pct_{edge}")
        middle = header.pct(f"output_threshold_pct_{edge}")
        delay, slew = table.nldm(round(lower, 6), round(middle, 6), round(upper, 6), header.slew_derate)
        template = templates.name(table.index_1, table.index_2)
        delay_name, slew_name = TABLE_NAMES[edge]
        group.groups.append(_table(delay_name, template, table.index_1, table.index_2, delay))
        group.groups.append(_table(slew_name, template, table.index_1, table.index_2, slew))
    return group


def sdf_condition(when):
    terms = []
    for term in when.split("&"):
        term = term.strip()
        if term.startswith("!"):
            terms.append(f"{term[1:]} == 1'b0")
        else:
            terms.append(f"{term} == 1'b1")
    return " && ".join(terms)


# the clock gate's latch is open while CLK is low and holds while it is high
GATE_TABLE = "L L : - : L, L H : - : H, H - : - : N"

# scan pin roles, for nextstate_type on the cell and signal_type on its test_cell
SCAN_ROLES = {"data": ("data", None), "scan_in": ("scan_in", "test_scan_in"),
              "scan_enable": ("scan_enable", "test_scan_enable")}


def _storage_group(storage):
    if storage["group"] == "clock_gate":
        enable = storage["enable"].lstrip("!")
        return Group("statetable", [_quoted(f"{enable} {storage['data_in']}"), _quoted(storage["state"])],
                     [Attribute("table", _quoted(GATE_TABLE))])
    if storage["group"] == "ff":
        group = Group("ff", ["IQ", "IQN"], [
            Attribute("clocked_on", _quoted(storage["clocked_on"])),
            Attribute("next_state", _quoted(storage["next_state"])),
        ])
    else:
        group = Group("latch", ["IQ", "IQN"], [
            Attribute("enable", _quoted(storage["enable"])),
            Attribute("data_in", _quoted(storage["data_in"])),
        ])
    if "clear" in storage:
        group.attributes.append(Attribute("clear", _quoted(storage["clear"])))
    return group


def _scan_role(storage, pin):
    for role, name in storage.get("scan", {}).items():
        if name == pin:
            return role
    return None


def scan_test_cell(cell_spec, kit_cell):
    """The scan flop as test tools see it: the flop without its mux, and the roles of the scan pins."""
    storage = cell_spec.storage
    group = Group("test_cell", [], [])
    for name in kit_cell.ports:
        if name in ("VDD", "VSS"):
            continue
        if name in cell_spec.functions:
            function = cell_spec.functions[name]
            kind = "test_scan_out" if function == "IQ" else "test_scan_out_inverted"
            attributes = [Attribute("direction", "output"), Attribute("function", _quoted(function)),
                          Attribute("signal_type", kind)]
        else:
            attributes = [Attribute("direction", "input")]
            role = _scan_role(storage, name)
            if role and SCAN_ROLES[role][1]:
                attributes.append(Attribute("signal_type", SCAN_ROLES[role][1]))
        group.groups.append(Group("pin", [name], attributes))
    plain = {key: value for key, value in storage.items() if key != "scan"}
    plain["next_state"] = storage["scan"]["data"]
    group.groups.append(_storage_group(plain))
    return group


def cell_group(cell_spec, kit_cell, result, header):
    templates = Templates()
    cell = Group("cell", [cell_spec.name], [Attribute("area", _number(kit_cell.area))])
    gate = cell_spec.storage["group"] == "clock_gate"
    if gate:
        cell.attributes.append(Attribute("clock_gating_integrated_cell", _quoted("latch_posedge")))
    if result.leakage:
        attributes, groups = leakage_groups(result, header)
        cell.attributes += attributes
        cell.groups += groups
    cell.groups.append(Group("pg_pin", ["VDD"], [
        Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")]))
    cell.groups.append(Group("pg_pin", ["VSS"], [
        Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")]))

    last_slew = max(max(t.index_1) for t in [*result.tables, *result.constraints, *result.power])
    for name in kit_cell.ports:
        if name in ("VDD", "VSS"):
            continue
        if name in cell_spec.functions:
            if gate:
                # a state_function keeps the clock gate out of logic mapping
                function = [Attribute("clock_gate_out_pin", "true"),
                            Attribute("state_function", _quoted(cell_spec.functions[name]))]
            else:
                function = [Attribute("function", _quoted(cell_spec.functions[name]))]
            pin = Group("pin", [name], [
                Attribute("direction", "output"),
                *function,
                Attribute("related_power_pin", "VDD"),
                Attribute("related_ground_pin", "VSS"),
                Attribute("max_capacitance", _number(kit_cell.max_capacitance[name])),
            ])
            arcs = {}
            for table in result.tables:
                if table.pin == name:
                    arcs.setdefault((table.related_pin, table.timing_type, table.when), []).append(table)
            for key in sorted(arcs, key=lambda k: (k[0], k[1], k[2] or "")):
                pin.groups.append(timing_group(arcs[key], header, templates))
            pin.groups += power_groups([t for t in result.power if t.pin == name], header, templates)
        else:
            if name not in result.capacitance:
                raise ValueError(f"{cell_spec.name} pin {name} has no measured capacitance")
            capacitance = result.capacitance[name]
            attributes = [Attribute("direction", "input")]
            if name == cell_spec.clock:
                attributes.append(Attribute("clock", "true"))
                if gate:
                    attributes.append(Attribute("clock_gate_clock_pin", "true"))
            elif gate:
                attributes.append(Attribute("clock_gate_enable_pin", "true"))
            role = _scan_role(cell_spec.storage, name)
            if role:
                attributes.append(Attribute("nextstate_type", SCAN_ROLES[role][0]))
            attributes += [
                Attribute("related_power_pin", "VDD"),
                Attribute("related_ground_pin", "VSS"),
                Attribute("capacitance", _number(0.5 * (capacitance["rise"] + capacitance["fall"]))),
                Attribute("rise_capacitance", _number(capacitance["rise"])),
                Attribute("fall_capacitance", _number(capacitance["fall"])),
                Attribute("max_transition", _number(last_slew)),
            ]
            pin = Group("pin", [name], attributes)
            pin.groups += constraint_groups([t for t in result.constraints if t.pin == name], templates)
            pin.groups += power_groups([t for t in result.power if t.pin == name], header, templates)
        cell.groups.append(pin)
    if gate:
        state = cell_spec.storage["state"]
        cell.groups.append(Group("pin", [state], [Attribute("direction", "internal"),
                                                  Attribute("internal_node", _quoted(state))]))
    cell.groups.append(_storage_group(cell_spec.storage))
    if "scan" in cell_spec.storage:
        cell.groups.append(scan_test_cell(cell_spec, kit_cell))
    return cell, templates


def library_group(cell_spec, kit_cell, result, header, corner, generator):
    name = library_name(cell_spec.name, corner.name)
    library = Group("library", [name], [
        Attribute("comment", _quoted(f"generated by {generator}")),
        Attribute("delay_model", "table_lookup"),
    ])
    for key in COPIED_HEADER:
        value = header.attributes[key]
        library.attributes.append(Attribute(key, _quoted(value) if key in QUOTED else _number(value)))
    load = header.attributes["capacitive_load_unit"]
    library.attributes.append(Attribute("capacitive_load_unit", [_number(load[0]), str(load[1])]))
    library.attributes += [
        Attribute("nom_process", "1"),
        Attribute("nom_temperature", _number(corner.temp)),
        Attribute("nom_voltage", _number(corner.vdd)),
        Attribute("default_operating_conditions", name),
    ]
    library.groups.append(Group("operating_conditions", [name], [
        Attribute("process", "1"),
        Attribute("temperature", _number(corner.temp)),
        Attribute("voltage", _number(corner.vdd)),
    ]))
    library.attributes.append(Attribute("voltage_map", ["VDD", _number(corner.vdd)]))
    library.attributes.append(Attribute("voltage_map", ["VSS", "0"]))
    cell, templates = cell_group(cell_spec, kit_cell, result, header)
    library.groups += [templates.groups[key] for key in sorted(templates.groups)]
    library.groups.append(cell)
    return library


def write(path, library):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(library) + "\n")

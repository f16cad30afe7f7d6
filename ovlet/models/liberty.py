from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from ovlet.kit import HEADER_KEYS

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


class Templates:
    """One lu_table_template per index size, named after its size."""

    def __init__(self):
        self.groups = {}

    def name(self, index_1, index_2):
        name = f"delay_{len(index_1)}x{len(index_2)}"
        if name not in self.groups:
            self.groups[name] = Group("lu_table_template", [name], [
                Attribute("variable_1", "input_net_transition"),
                Attribute("variable_2", "total_output_net_capacitance"),
                Attribute("index_1", _array(index_1)),
                Attribute("index_2", _array(index_2)),
            ])
        return name


def _table(kind, template, index_1, index_2, values):
    return Group(kind, [template], [
        Attribute("index_1", _array(index_1)),
        Attribute("index_2", _array(index_2)),
        Attribute("values", _array(values)),
    ])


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


def _storage_group(storage):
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


def cell_group(cell_spec, kit_cell, result, header):
    templates = Templates()
    cell = Group("cell", [cell_spec.name], [Attribute("area", _number(kit_cell.area))])
    cell.groups.append(Group("pg_pin", ["VDD"], [
        Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")]))
    cell.groups.append(Group("pg_pin", ["VSS"], [
        Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")]))

    clocks = {cell_spec.storage.get("clocked_on"), cell_spec.storage.get("enable")}
    last_slew = max(max(t.index_1) for t in result.tables)
    for name in kit_cell.ports:
        if name in ("VDD", "VSS"):
            continue
        if name in cell_spec.functions:
            pin = Group("pin", [name], [
                Attribute("direction", "output"),
                Attribute("function", _quoted(cell_spec.functions[name])),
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
        else:
            if name not in result.capacitance:
                raise ValueError(f"{cell_spec.name} pin {name} has no measured capacitance")
            capacitance = result.capacitance[name]
            attributes = [Attribute("direction", "input")]
            if name in clocks:
                attributes.append(Attribute("clock", "true"))
            attributes += [
                Attribute("related_power_pin", "VDD"),
                Attribute("related_ground_pin", "VSS"),
                Attribute("capacitance", _number(0.5 * (capacitance["rise"] + capacitance["fall"]))),
                Attribute("rise_capacitance", _number(capacitance["rise"])),
                Attribute("fall_capacitance", _number(capacitance["fall"])),
                Attribute("max_transition", _number(last_slew)),
            ]
            pin = Group("pin", [name], attributes)
        cell.groups.append(pin)
    cell.groups.append(_storage_group(cell_spec.storage))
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

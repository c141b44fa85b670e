"""Liberty text of a characterised library."""

from measure import DELAY_AT, SLEW_HIGH, SLEW_LOW

INDENT = "  "


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, index_1, index_2, values, depth):
    pad = INDENT * depth
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}{INDENT}index_1 ({row(index_1)});",
             f"{pad}{INDENT}index_2 ({row(index_2)});",
             f"{pad}{INDENT}values ( \\"]
    for position, values_row in enumerate(values):
        tail = ", \\" if position < len(values) - 1 else " \\"
        lines.append(f"{pad}{INDENT * 2}{row(values_row)}{tail}")
    lines.append(f"{pad}{INDENT});")
    lines.append(f"{pad}}}")
    return lines


def header(name, corner, slews, loads, max_transition, constraint_slews=None):
    percent = {"input_threshold_pct": DELAY_AT, "output_threshold_pct": DELAY_AT,
               "slew_lower_threshold_pct": SLEW_LOW, "slew_upper_threshold_pct": SLEW_HIGH}
    lines = [f"library ({name}) {{",
             f'{INDENT}comment : "usable-regfile slices at {corner.name}, characterised by char/characterise.py '
             f'on the netlists of signoff extract";',
             f"{INDENT}delay_model : table_lookup;",
             f"{INDENT}capacitive_load_unit (1,pf);",
             f'{INDENT}current_unit : "1uA";',
             f'{INDENT}leakage_power_unit : "1pW";',
             f'{INDENT}pulling_resistance_unit : "1kohm";',
             f'{INDENT}time_unit : "1ns";',
             f'{INDENT}voltage_unit : "1V";',
             f"{INDENT}default_cell_leakage_power : 0;",
             f"{INDENT}default_fanout_load : 1;",
             f"{INDENT}default_inout_pin_cap : 0.006;",
             f"{INDENT}default_input_pin_cap : 0.006;",
             f"{INDENT}default_leakage_power_density : 0;",
             f"{INDENT}default_max_capacitance : {number(loads[-1])};",
             f"{INDENT}default_max_transition : {number(max_transition)};",
             f"{INDENT}default_output_pin_cap : 0;"]
    for key, share in percent.items():
        for edge in ("fall", "rise"):
            lines.append(f"{INDENT}{key}_{edge} : {number(share * 100)};")
    lines += [f"{INDENT}slew_derate_from_library : 1;",
              f"{INDENT}nom_process : 1;",
              f"{INDENT}nom_temperature : {number(corner.temp)};",
              f"{INDENT}nom_voltage : {number(corner.vdd)};",
              f"{INDENT}voltage_map (VDD, {number(corner.vdd)});",
              f"{INDENT}voltage_map (VSS, 0);",
              f"{INDENT}operating_conditions ({corner.name}) {{",
              f"{INDENT * 2}process : 1;",
              f"{INDENT * 2}temperature : {number(corner.temp)};",
              f"{INDENT * 2}voltage : {number(corner.vdd)};",
              f"{INDENT}}}",
              f"{INDENT}default_operating_conditions : {corner.name};",
              f"{INDENT}lu_table_template (delay_7x7) {{",
              f"{INDENT * 2}variable_1 : input_net_transition;",
              f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
              f"{INDENT * 2}index_1 ({row(slews)});",
              f"{INDENT * 2}index_2 ({row(loads)});",
              f"{INDENT}}}",
              f"{INDENT}power_lut_template (energy_7x7) {{",
              f"{INDENT * 2}variable_1 : input_transition_time;",
              f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
              f"{INDENT * 2}index_1 ({row(slews)});",
              f"{INDENT * 2}index_2 ({row(loads)});",
              f"{INDENT}}}"]
    if constraint_slews:
        lines += [f"{INDENT}lu_table_template (constraint_4x4) {{",
                  f"{INDENT * 2}variable_1 : constrained_pin_transition;",
                  f"{INDENT * 2}variable_2 : related_pin_transition;",
                  f"{INDENT * 2}index_1 ({row(constraint_slews)});",
                  f"{INDENT * 2}index_2 ({row(constraint_slews)});",
                  f"{INDENT}}}",
                  f"{INDENT}lu_table_template (width_4) {{",
                  f"{INDENT * 2}variable_1 : related_pin_transition;",
                  f"{INDENT * 2}index_1 ({row(constraint_slews)});",
                  f"{INDENT}}}"]
    return lines


def constraint_groups(result, pin, constraint_slews, pad):
    """Setup and hold of a latch's data pin against its enable, and the enable's pulse width."""
    latch = result.cell.latch
    lines = []
    if pin == latch.data:
        for kind, tables in result.constraints.items():
            lines += [f"{pad}{INDENT}timing () {{",
                      f'{pad}{INDENT * 2}related_pin : "{latch.enable}";',
                      f"{pad}{INDENT * 2}timing_type : {kind};"]
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_constraint", "constraint_4x4", constraint_slews, constraint_slews,
                               tables[edge], 4)
            lines.append(f"{pad}{INDENT}}}")
    if pin == latch.enable:
        pad2 = pad + INDENT * 2
        lines += [f"{pad}{INDENT}timing () {{",
                  f'{pad2}related_pin : "{latch.enable}";',
                  f"{pad2}timing_type : min_pulse_width;",
                  f"{pad2}rise_constraint (width_4) {{",
                  f"{pad2}{INDENT}index_1 ({row(constraint_slews)});",
                  f"{pad2}{INDENT}values ({row(result.pulse_width)});",
                  f"{pad2}}}",
                  f"{pad}{INDENT}}}"]
    return lines


def cell_group(result, slews, loads, constraint_slews=None):
    pad = INDENT * 2
    cell = result.cell
    lines = [f"{INDENT}cell ({cell.name}) {{",
             f"{pad}area : {number(cell.area)};",
             f"{pad}cell_leakage_power : {number(result.mean_leakage)};"]
    for when, value in result.leakage:
        lines += [f"{pad}leakage_power () {{",
                  f"{pad}{INDENT}value : {number(value)};",
                  f'{pad}{INDENT}when : "{when}";',
                  f"{pad}}}"]
    lines += [f"{pad}pg_pin (VDD) {{",
              f"{pad}{INDENT}pg_type : primary_power;",
              f"{pad}{INDENT}voltage_name : VDD;",
              f"{pad}}}",
              f"{pad}pg_pin (VSS) {{",
              f"{pad}{INDENT}pg_type : primary_ground;",
              f"{pad}{INDENT}voltage_name : VSS;",
              f"{pad}}}"]
    if cell.latch:
        lines += [f"{pad}latch (IQ,IQN) {{",
                  f'{pad}{INDENT}data_in : "{cell.latch.data}";',
                  f'{pad}{INDENT}enable : "{cell.latch.enable}";',
                  f"{pad}}}"]
    for output in cell.outputs:
        lines += [f"{pad}pin ({output}) {{",
                  f"{pad}{INDENT}direction : output;",
                  f'{pad}{INDENT}function : "{cell.function(output)}";',
                  f"{pad}{INDENT}related_power_pin : VDD;",
                  f"{pad}{INDENT}related_ground_pin : VSS;",
                  f"{pad}{INDENT}max_capacitance : {number(loads[-1])};"]
        arcs = [arc for arc in result.arcs if arc.output == output]
        for arc in arcs:
            lines.append(f"{pad}{INDENT}timing () {{")
            lines.append(f'{pad}{INDENT * 2}related_pin : "{arc.pin}";')
            if arc.when:
                lines.append(f'{pad}{INDENT * 2}when : "{arc.when}";')
                lines.append(f'{pad}{INDENT * 2}sdf_cond : "{arc.sdf_cond}";')
            lines.append(f"{pad}{INDENT * 2}timing_sense : {arc.sense};")
            lines.append(f"{pad}{INDENT * 2}timing_type : {arc.kind};")
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(name, "delay_7x7", slews, loads, arc.tables[name], 4)
            lines.append(f"{pad}{INDENT}}}")
        for arc in arcs:
            lines.append(f"{pad}{INDENT}internal_power () {{")
            lines.append(f'{pad}{INDENT * 2}related_pin : "{arc.pin}";')
            if arc.when:
                lines.append(f'{pad}{INDENT * 2}when : "{arc.when}";')
            for name in ("rise_power", "fall_power"):
                lines += table(name, "energy_7x7", slews, loads, arc.tables[name], 4)
            lines.append(f"{pad}{INDENT}}}")
        lines.append(f"{pad}}}")
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"{pad}pin ({pin}) {{",
                  f"{pad}{INDENT}direction : input;"]
        if cell.latch and pin == cell.latch.enable:
            lines.append(f"{pad}{INDENT}clock : true;")
        lines += [f"{pad}{INDENT}related_power_pin : VDD;",
                  f"{pad}{INDENT}related_ground_pin : VSS;",
                  f"{pad}{INDENT}capacitance : {number((rise + fall) / 2)};",
                  f"{pad}{INDENT}rise_capacitance : {number(rise)};",
                  f"{pad}{INDENT}fall_capacitance : {number(fall)};"]
        if cell.latch:
            lines += constraint_groups(result, pin, constraint_slews, pad)
        lines.append(f"{pad}}}")
    lines.append(f"{INDENT}}}")
    return lines


def library_text(name, corner, results, slews, loads, max_transition, constraint_slews=None):
    latches = any(result.cell.latch for result in results)
    lines = header(name, corner, slews, loads, max_transition, constraint_slews if latches else None)
    for result in results:
        lines += cell_group(result, slews, loads, constraint_slews)
    lines.append("}")
    return "\n".join(lines) + "\n"

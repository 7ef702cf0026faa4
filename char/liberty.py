# Liberty writer
from .latch import CONSTRAINT_SLEWS, HOLD_VIN, enable_pin, stored_key
from .setup import DELAY_SHARE, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS
from .tristate import DISABLE_MOVE, PULL_OHMS

TEMPLATE = "delay_7x7"
POWER = "energy_7x7"
CONSTRAINT = "constraint_3x3"
PULSE = "pulse_3"
PASSIVE = "energy_7"
HOLD_AT_VIN = "hold_rise_at_vin_1v0"
DISABLE_NOTE = (f"from 50 % of the enable's edge to the output moving {DISABLE_MOVE * 100:.0f} % of VDD off its "
                f"driven level, pulled by {PULL_OHMS / 1e3:.0f} kohm to the opposite rail")


def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table(name, template, rows, indent, first=SLEWS, second=LOADS):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    lines.append(f'{pad}  index_1 ("{numbers(first)}");')
    if second:
        lines.append(f'{pad}  index_2 ("{numbers(second)}");')
    lines.append(f"{pad}  values ( \\")
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{numbers(row)}"{end}')
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def when(state):
    return "&".join(("" if value else "!") + pin for pin, value in state.items())


def cell_text(result, entry, area):
    lines = [f"  cell ({result.name}) {{", f"    area : {area:.4f};"]
    if entry.get("kind") == "tap":
        lines += ["    dont_touch : true;", "    dont_use : true;", "  }"]
        return lines
    latch = entry.get("latch")
    enable, active_low = enable_pin(latch) if latch else (None, False)
    if result.hold_at_vin:
        lines.append(f"    {HOLD_AT_VIN} : {result.hold_at_vin[HOLD_VIN]:.6g};")
    if result.leakage:
        mean = sum(value for _, value in result.leakage) / len(result.leakage)
        lines.append(f"    cell_leakage_power : {mean:.6g};")
        for state, value in result.leakage:
            lines += ["    leakage_power () {", f'      when : "{when(state)}";', f"      value : {value:.6g};"]
            if latch and state[enable] == int(active_low):
                zero, one = result.stored.get(stored_key(state)) or result.stored[state[latch["data_in"]]]
                lines.append(f"      /* mean of {zero:.6g} with 0 stored and {one:.6g} with 1 stored */")
            lines.append("    }")
    if entry.get("dont_use"):
        lines.append("    dont_use : true;")
    for pin in entry.get("pins", []):
        name = pin["name"]
        lines.append(f"    pin ({name}) {{")
        if pin["direction"] == "input":
            if latch and name == enable:
                lines.append("      clock : true;")
            lines.append("      direction : input;")
            if pin.get("swing") == "low":
                lines.append("      input_signal_level : VIN;")
            capacitance = result.capacitance[name]
            lines.append(f"      capacitance : {(capacitance['rise'] + capacitance['fall']) / 2:.6g};")
            lines.append(f"      rise_capacitance : {capacitance['rise']:.6g};")
            lines.append(f"      fall_capacitance : {capacitance['fall']:.6g};")
            lines.append(f"      max_transition : {SLEWS[-1]:g};")
            if latch and name == latch["data_in"]:
                lines += constraint_text(result, enable, "rising" if active_low else "falling")
            if latch and name == enable and result.pulse:
                lines += ["      timing () {", f'        related_pin : "{name}";', "        timing_type : min_pulse_width;"]

                # Give the width of an open pulse, which is a low pulse when EN opens at 0
                edge = "fall" if active_low else "rise"
                lines += table(f"{edge}_constraint", PULSE, [result.pulse], 8, CONSTRAINT_SLEWS, None)
                lines.append("      }")
            for group_when, rise, fall in result.input_power.get(name, []):
                lines += ["      internal_power () {", f'        when : "{group_when}";']
                lines += table("rise_power", PASSIVE, [rise], 8, SLEWS, None)
                lines += table("fall_power", PASSIVE, [fall], 8, SLEWS, None)
                lines.append("      }")
        else:
            lines.append("      direction : output;")
            lines.append(f'      function : "{pin["function"]}";')
            if pin.get("three_state"):
                capacitance = result.capacitance[name]
                lines += [f'      three_state : "{pin["three_state"]}";',
                          "      /* capacitance with the driver off */",
                          f"      capacitance : {(capacitance['rise'] + capacitance['fall']) / 2:.6g};",
                          f"      rise_capacitance : {capacitance['rise']:.6g};",
                          f"      fall_capacitance : {capacitance['fall']:.6g};"]
            lines.append(f"      max_capacitance : {LOADS[-1]:g};")
            for arc in result.arcs:
                if arc.output != name:
                    continue
                lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                          f"        timing_sense : {arc.sense}_unate;", f"        timing_type : {arc.kind};"]
                if arc.kind == "three_state_disable":
                    lines.append(f"        /* {DISABLE_NOTE} */")
                for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if key in arc.tables:
                        lines += table(key, TEMPLATE, arc.tables[key], 8)
                lines.append("      }")
                if "rise_power" not in arc.tables:
                    continue
                lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
                for key in ("rise_power", "fall_power"):
                    lines += table(key, POWER, arc.tables[key], 8)
                lines.append("      }")
        lines.append("    }")
    if latch:
        lines += [f"    latch ({latch['state']}, {latch['inverted']}) {{", f'      enable : "{latch["enable"]}";',
                  f'      data_in : "{latch["data_in"]}";', "    }"]
    lines.append("  }")
    return lines


def constraint_text(result, related, closing="falling"):
    lines = []
    for kind in ("hold", "setup"):
        if (kind, "rise") not in result.constraints:
            continue
        lines += ["      timing () {", f'        related_pin : "{related}";',
                  f"        timing_type : {kind}_{closing};"]
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_constraint", CONSTRAINT, result.constraints[kind, edge], 8, CONSTRAINT_SLEWS,
                           CONSTRAINT_SLEWS)
        lines.append("      }")
    return lines


def library_text(corner, results, entries, areas, generator):
    low, high, middle = (int(round(share * 100)) for share in (SLEW_LOW, SLEW_HIGH, DELAY_SHARE))
    name = f"stl_{corner.name}"
    lines = [
        f"/* Generated by {generator} from the extracted netlists, do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  voltage_map (VIN, {corner.vin:g});",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {middle};", f"  output_threshold_pct_{edge} : {middle};",
                  f"  slew_lower_threshold_pct_{edge} : {low};", f"  slew_upper_threshold_pct_{edge} : {high};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  default_max_transition : %g;" % SLEWS[-1],
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(SLEWS)}");',
        f'    index_2 ("{numbers(LOADS)}");',
        "  }",
        f"  power_lut_template ({POWER}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(SLEWS)}");',
        f'    index_2 ("{numbers(LOADS)}");',
        "  }",
    ]
    if any(result.constraints for result in results):
        lines += [
            f"  lu_table_template ({CONSTRAINT}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{numbers(CONSTRAINT_SLEWS)}");',
            f'    index_2 ("{numbers(CONSTRAINT_SLEWS)}");',
            "  }",
            f"  lu_table_template ({PULSE}) {{",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{numbers(CONSTRAINT_SLEWS)}");',
            "  }",
            f"  power_lut_template ({PASSIVE}) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{numbers(SLEWS)}");',
            "  }",
        ]
    if any(result.hold_at_vin for result in results):
        lines += ["  /* First hold_falling rise_constraint entry with D and EN driven at VIN = 1.0 V, in ns */",
                  f"  define ({HOLD_AT_VIN}, cell, float);"]
    for result in results:
        lines += cell_text(result, entries[result.name], areas[result.name])
    lines.append("}")
    return "\n".join(lines) + "\n"

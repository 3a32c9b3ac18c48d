"""Liberty writer: views/lib/apscan_<corner name>.lib from the characterization JSON.

Follows the kit's sg13g2_stdcell Liberty: units (ns, pF, pW, uA, V, kohm),
50 % delay and 20-80 % slew thresholds, the TIMING_DELAY_7x7ds1 / POWER_7x7ds1 /
passive_POWER_7x1ds1 / mpw_CONSTRAINT_4x4 / CONSTRAINT_4x4 templates on the kit's indices.
Adds what the kit leaves out: pg_pins and voltage_map, a bus type for SC[2:0].
Cells with a Function are written from build/char/<corner>/<cell>.json; cells
without one (tap, fill) are physical only: area from the GDS, pg_pins, attributes.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..cells import cell as get_cell
from . import char, stamp

REPO = Path(__file__).resolve().parents[2]
LIB_DIR = REPO / "views" / "lib"
DELAY_T, POWER_T, PASSIVE_T, MPW_T = "TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "passive_POWER_7x1ds1", "mpw_CONSTRAINT_4x4"
CON_T = "CONSTRAINT_4x4"
BUS = re.compile(r"^(\w+)\[(\d+)\]$")


def _nums(xs) -> str:
    return ", ".join(f"{x:.6g}" for x in xs)


def _table(kind: str, template: str, rows: list[list[float]], ind: str) -> list[str]:
    """rows[slew][load] (NLDM), rows[constrained slew][related slew] (CONSTRAINT_4x4) or
    one row (7x1 / 4x1 over index_1)."""
    if template == CON_T:
        out = [f"{ind}{kind} ({template}) {{", f'{ind}  index_1 ("{_nums(char.CON_SLEWS)}");',
               f'{ind}  index_2 ("{_nums(char.CON_SLEWS)}");', f"{ind}  values ( \\"]
        out += [f'{ind}    "{_nums(r)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        return out + [f"{ind}  );", f"{ind}}}"]
    if len(rows) == 1:
        idx = char.MPW_SLEWS if template == MPW_T else char.SLEWS
        return [f"{ind}{kind} ({template}) {{", f'{ind}  index_1 ("{_nums(idx)}");',
                f'{ind}  values ("{_nums(rows[0])}");', f"{ind}}}"]
    out = [f"{ind}{kind} ({template}) {{", f'{ind}  index_1 ("{_nums(char.SLEWS)}");',
           f'{ind}  index_2 ("{_nums(char.LOADS)}");', f"{ind}  values ( \\"]
    out += [f'{ind}    "{_nums(r)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    return out + [f"{ind}  );", f"{ind}}}"]


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def bus_groups(pins: list[str]) -> dict[str, list[str]]:
    """'SC[2]', 'SC[1]', ... -> {'SC': ['SC[2]', 'SC[1]', 'SC[0]']} (descending)."""
    out: dict[str, list[str]] = {}
    for p in pins:
        m = BUS.match(p)
        if m:
            out.setdefault(m.group(1), []).append(p)
    return {b: sorted(v, key=lambda p: -int(BUS.match(p).group(2))) for b, v in out.items()}


def header(corner: str, buses: dict[str, int]) -> list[str]:
    section, vdd, temp = kit.corner(corner)
    name = f"apscan_{char.corner_name(corner)}"
    lines = [
        f"/* Apscan slices for IHP SG13G2, {section} {vdd:.2f} V {temp:g} C: characterized with ngspice",
        "   on the klayout-pex extracted netlists by apscan/flow/char.py; written by apscan/flow/libwrite.py. */",
        f"library ({name}) {{",
        '  comment : "Apscan slices: scan C-elements, latches, clock cells, tap and fill";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";', '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;", "  default_output_pin_cap : 0;",
        f"  default_max_capacitance : {char.LOADS[-1]};", f"  default_max_transition : {char.SLEWS[-1]};",
        "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
        f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {temp:g};",
        f"    voltage : {vdd:g};", "  }", f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY_T}) {{", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_nums(char.SLEWS)}");', f'    index_2 ("{_nums(char.LOADS)}");', "  }",
        f"  power_lut_template ({POWER_T}) {{", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_nums(char.SLEWS)}");', f'    index_2 ("{_nums(char.LOADS)}");', "  }",
        f"  power_lut_template ({PASSIVE_T}) {{", "    variable_1 : input_transition_time;",
        f'    index_1 ("{_nums(char.SLEWS)}");', "  }",
        f"  lu_table_template ({MPW_T}) {{", "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{_nums(char.MPW_SLEWS)}");', "  }",
        f"  lu_table_template ({CON_T}) {{", "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{_nums(char.CON_SLEWS)}");', f'    index_2 ("{_nums(char.CON_SLEWS)}");', "  }",
    ]
    for bus, width in sorted(buses.items()):
        lines += [f"  type ({bus}_{width - 1}_0) {{", "    base_type : array;", "    data_type : bit;",
                  f"    bit_width : {width};", f"    bit_from : {width - 1};", "    bit_to : 0;",
                  "    downto : true;", "  }"]
    return lines


def _pg(ind: str) -> list[str]:
    return [f"{ind}pg_pin (VDD) {{", f"{ind}  pg_type : primary_power;", f"{ind}  voltage_name : VDD;", f"{ind}}}",
            f"{ind}pg_pin (VSS) {{", f"{ind}  pg_type : primary_ground;", f"{ind}  voltage_name : VSS;", f"{ind}}}"]


def input_pin(pin: str, data: dict, attrs: dict[str, str], ind: str) -> list[str]:
    c = data["caps"].get(pin)
    if c is None:
        raise char.CharError(f"{data['cell']} {data['corner']}: pin {pin} has no measured capacitance "
                             "(no arc has it as related pin)")
    lines = [f"{ind}pin ({pin}) {{", f"{ind}  direction : input;",
             f"{ind}  related_power_pin : VDD;", f"{ind}  related_ground_pin : VSS;",
             f"{ind}  max_transition : {char.SLEWS[-1]};"]
    r, f = c["rise"], c["fall"]
    lines += [f"{ind}  capacitance : {(r['value'] + f['value']) / 2:.6g};",
              f"{ind}  rise_capacitance : {r['value']:.6g};",
              f"{ind}  rise_capacitance_range ({r['range'][0]:.6g}, {r['range'][1]:.6g});",
              f"{ind}  fall_capacitance : {f['value']:.6g};",
              f"{ind}  fall_capacitance_range ({f['range'][0]:.6g}, {f['range'][1]:.6g});"]
    lines += [f"{ind}  {k} : {v};" for k, v in attrs.items()]
    p = data["passive"].get(pin)
    if p:
        lines += [f"{ind}  internal_power () {{"]
        for edge in ("rise", "fall"):
            if edge in p:
                lines += _table(f"{edge}_power", PASSIVE_T, [p[edge]], ind + "    ")
        lines += [f"{ind}  }}"]
    for key, edges in data.get("constraints", {}).items():
        cpin, related, kind = key.split("|")
        if cpin != pin:
            continue
        lines += [f"{ind}  timing () {{", f'{ind}    related_pin : "{related}";', f"{ind}    timing_type : {kind};"]
        for edge in ("rise", "fall"):
            if edge in edges:
                lines += _table(f"{edge}_constraint", CON_T, edges[edge], ind + "    ")
        lines += [f"{ind}  }}"]
    m = data["mpw"].get(pin)
    if m:
        lines += [f"{ind}  timing () {{", f'{ind}    related_pin : "{pin}";', f"{ind}    timing_type : min_pulse_width;"]
        if "high" in m:
            lines += _table("rise_constraint", MPW_T, [m["high"]], ind + "    ")
        if "low" in m:
            lines += _table("fall_constraint", MPW_T, [m["low"]], ind + "    ")
        lines += [f"{ind}  }}"]
    return lines + [f"{ind}}}"]


def output_pin(pin: str, data: dict, lib, ind: str) -> list[str]:
    lines = [f"{ind}pin ({pin}) {{", f"{ind}  direction : output;",
             f"{ind}  related_power_pin : VDD;", f"{ind}  related_ground_pin : VSS;",
             f"{ind}  min_capacitance : {char.LOADS[0]};", f"{ind}  max_capacitance : {char.LOADS[-1]};"]
    if pin in lib.functions:
        attr, expr = lib.functions[pin]
        lines.append(f'{ind}  {attr} : "{expr}";')
    lines += [f"{ind}  {k} : {v};" for k, v in lib.pin_attrs.get(pin, {}).items()]
    for a in (a for a in data["arcs"] if a["out"] == pin):
        lines += [f"{ind}  timing () {{", f'{ind}    related_pin : "{a["related"]}";',
                  f"{ind}    timing_sense : {a['sense']};", f"{ind}    timing_type : {a['kind']};"]
        if a["when"]:
            lines.append(f'{ind}    when : "{a["when"]}";')
        for kind, edge, q in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                              ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
            if edge in a:  # a clear / preset arc has one edge
                lines += _table(kind, DELAY_T, a[edge][q], ind + "    ")
        lines += [f"{ind}  }}"]
    for a in (a for a in data["arcs"] if a["out"] == pin):
        lines += [f"{ind}  internal_power () {{", f'{ind}    related_pin : "{a["related"]}";']
        if a["when"]:
            lines.append(f'{ind}    when : "{a["when"]}";')
        for edge in ("rise", "fall"):
            if edge in a:
                lines += _table(f"{edge}_power", POWER_T, a[edge]["energy"], ind + "    ")
        lines += [f"{ind}  }}"]
    return lines + [f"{ind}}}"]


def cell_group(name: str, corner: str, char_dir: Path = char.OUT) -> list[str]:
    c = get_cell(name)
    lib, ind = c.lib, "    "
    lines = [f"  cell ({name}) {{"]
    if lib.description:
        lines.append(f'{ind}/* {lib.description} */')
    if c.function is None:  # physical only
        lines.append(f"{ind}area : {char.gds_area(name):.4f};")
        lines += [f"{ind}{k} : {v};" for k, v in lib.cell_attrs.items()] + _pg(ind)
        return lines + ["  }"]
    data = char.load(name, corner, char_dir)
    if data is None:
        raise char.CharError(f"{name} {corner}: not characterized ({char_dir / corner / name}.json)")
    if set(data.get("made_from", {})) != {"layout", "spec", "characterizer"}:
        raise char.CharError(f"{name} {corner}: {char_dir / corner / name}.json does not say what it was made "
                             "from: characterize again (make lib)")
    leak = data["leakage"]
    lines.append(ind + stamp.made_from_line(data["made_from"]))
    lines += [f"{ind}area : {data['area']:.4f};"]
    lines += [f"{ind}{k} : {v};" for k, v in lib.cell_attrs.items()]
    lines.append(f"{ind}cell_leakage_power : {sum(s['power'] for s in leak) / len(leak) * 1e12:.6g};")
    lines += _pg(ind)
    for s in leak:
        lines += [f"{ind}leakage_power () {{", f"{ind}  value : {s['power'] * 1e12:.6g};",
                  f'{ind}  when : "{_when({**s["inputs"], **s["outputs"]})}";', f"{ind}  related_pg_pin : VDD;",
                  f"{ind}}}"]
    if lib.state:
        lines += [ind + ln for ln in lib.state.splitlines()]
    for pin in c.function.outputs:
        lines += output_pin(pin, data, lib, ind)
    buses = bus_groups(c.function.inputs)
    in_bus = {p for v in buses.values() for p in v}
    for pin in c.function.inputs:
        if pin not in in_bus:
            lines += input_pin(pin, data, lib.pin_attrs.get(pin, {}), ind)
    for bus, members in buses.items():
        lines += [f"{ind}bus ({bus}) {{", f"{ind}  bus_type : {bus}_{len(members) - 1}_0;", f"{ind}  direction : input;"]
        for pin in members:
            lines += input_pin(pin, data, lib.pin_attrs.get(pin, {}), ind + "  ")
        lines.append(f"{ind}}}")
    return lines + ["  }"]


def text(corner: str, cells: list[str], char_dir: Path = char.OUT) -> str:
    buses: dict[str, int] = {}
    for name in cells:
        f = get_cell(name).function
        for b, members in bus_groups(f.inputs if f else []).items():
            buses[b] = len(members)
    lines = header(corner, buses)
    for name in cells:
        lines += cell_group(name, corner, char_dir)
    return "\n".join(lines + ["}"]) + "\n"


def path(corner: str, out_dir: Path = LIB_DIR) -> Path:
    return out_dir / f"apscan_{char.corner_name(corner)}.lib"


def write(corner: str, cells: list[str], out_dir: Path = LIB_DIR, char_dir: Path = char.OUT) -> Path:
    out = path(corner, out_dir)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".part")
    tmp.write_text(stamp.with_digest(text(corner, cells, char_dir)))
    tmp.replace(out)
    return out

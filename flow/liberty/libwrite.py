"""Liberty text of the CMOS interface cells from the characterisation tables (char.py's JSON).

Units, thresholds and table templates as the kit's sg13g2_stdcell Liberty (ns, pF, pW, V, uA;
delays 50 %-50 %, slews 20-80 %), plus pg_pin and voltage_map, which the kit's files do not have.
"""

import common as C

HEADER_COMMENT = """/*
 {name}: the CMOS interface cells of etchphase (if_sync, if_sense, cmos_icg, cmos_clkmux2),
 single-height cells on the kit's CoreSite for the IHP SG13G2 open PDK.
 Written by flow/liberty/make_lib.py; do not edit. Tables: flow/liberty/char.py, {ngspice}
 transients of each cell's Magic extraction (C only) with the kit's {section} models at
 {vdd} V, {temp} C; inputs ideal ramps (20-80 % = table slew), delays 50-50 %, slews 20-80 %.
*/
"""

# per cell: Liberty lines that are not measured (function, statetable, pin roles)
FUNC = {
    "cmos_icg": dict(
        extra=['clock_gating_integrated_cell : "latch_posedge";'],
        statetable=('"CLK GATE", "int_GATE"', ["L L : - : L", "L H : - : H", "H - : - : N"]),
        internal="int_GATE",
        pins={"CLK": ["clock : true;", "clock_gate_clock_pin : true;"],
              "GATE": ["clock_gate_enable_pin : true;"],
              "GCLK": ["clock_gate_out_pin : true;", 'state_function : "CLK * int_GATE";']}),
    "if_sync": dict(
        extra=[],
        statetable=('"D PC", "IQ"', ["L L : - : L", "H L : - : H", "- H : - : N"]),
        internal="IQ",
        pins={"PC": ["clock : true;"], "D": [],
              "Y": ['state_function : "PC * IQ";'], "Y_N": ['state_function : "PC * !IQ";']}),
    "if_sense": dict(
        extra=[],
        statetable=('"A A_N EN", "IQ"', ["H L H : - : H", "L H H : - : L", "L L - : - : N", "- - L : - : N",
                                           "H H H : - : X"]),
        internal="IQ",
        pins={"EN": ["clock : true;"], "A": [], "A_N": [], "Q": ['state_function : "IQ";']}),
    "cmos_clkmux2": dict(
        extra=[],
        statetable=('"A0 A1 S", "SL"', ["L L L : - : L", "L L H : - : H", "H - - : - : N", "- H - : - : N"]),
        internal="SL",
        pins={"A0": ["clock : true;"], "A1": ["clock : true;"], "S": [],
              "X": ['state_function : "(A0 * !SL) + (A1 * SL)";']}),
}

PIN_ORDER = {"cmos_icg": ["CLK", "GATE", "GCLK"], "if_sync": ["D", "PC", "Y", "Y_N"],
             "if_sense": ["A", "A_N", "EN", "Q"], "cmos_clkmux2": ["A0", "A1", "S", "X"]}
OUTPUTS = {"cmos_icg": ["GCLK"], "if_sync": ["Y", "Y_N"], "if_sense": ["Q"], "cmos_clkmux2": ["X"]}


def fmt(v):
    if abs(v) < 5e-10:
        return "0"
    s = f"{v:.5g}"
    if "e" in s:
        s = f"{v:.10f}".rstrip("0").rstrip(".")
    return s


def idx(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def table(ind, name, tmpl, rows, index2=True, nslew=C.SLEW, nload=C.LOAD):
    out = [f"{name} ({tmpl}) {{", f"  index_1 ({idx(nslew)});"]
    if index2:
        out.append(f"  index_2 ({idx(nload)});")
        out.append("  values ( \\")
        out += [f"    {idx(r)}{', ' if k < len(rows) - 1 else ''}\\" for k, r in enumerate(rows)]
    else:
        out.append("  values ( \\")
        out.append(f"    {idx(rows)} \\")
    out.append("  );")
    out.append("}")
    return [ind + l for l in out]


def library(corner, data, areas, date):
    section, vdd, temp, stem = C.CORNERS[corner]
    name = f"{C.LIBNAME}_{stem}"
    meta = data
    L = [HEADER_COMMENT.format(name=name, ngspice=meta["ngspice"], section=section, vdd=f"{vdd:.2f}", temp=temp)]
    L.append(f"library ({name}) {{")
    i = "  "
    L += [i + x for x in [
        f'comment : "characterised by etchphase flow/liberty/char.py on {date}; simulator {meta["ngspice"]}; '
        f'netlists {meta["extractor"]}; models IHP SG13G2 cornerMOSlv.lib {section}";',
        f'date : "{date}";',
        'revision : "1";',
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        'current_unit : "1uA";',
        'leakage_power_unit : "1pW";',
        'pulling_resistance_unit : "1kohm";',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0.006;",
        "default_input_pin_cap : 0.006;",
        "default_leakage_power_density : 0;",
        "default_max_capacitance : 0.3;",
        "default_max_fanout : 8;",
        "default_max_transition : 2.5074;",
        "default_output_pin_cap : 0;",
        "in_place_swap_mode : match_footprint;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "nom_process : 1;",
        f"nom_temperature : {temp};",
        f"nom_voltage : {vdd};",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        f"voltage_map (VDD, {vdd});",
        "voltage_map (VSS, 0);",
        f"operating_conditions ({name}) {{",
        "  process : 1;",
        f"  temperature : {temp};",
        f"  voltage : {vdd};",
        "}",
        f"default_operating_conditions : {name};",
        "lu_table_template (CONSTRAINT_4x4) {",
        "  variable_1 : constrained_pin_transition;",
        "  variable_2 : related_pin_transition;",
        f"  index_1 ({idx(C.CSLEW)});",
        f"  index_2 ({idx(C.CSLEW)});",
        "}",
        "power_lut_template (POWER_7x7ds1) {",
        "  variable_1 : input_transition_time;",
        "  variable_2 : total_output_net_capacitance;",
        f"  index_1 ({idx(C.SLEW)});",
        f"  index_2 ({idx(C.LOAD)});",
        "}",
        "lu_table_template (TIMING_DELAY_7x7ds1) {",
        "  variable_1 : input_net_transition;",
        "  variable_2 : total_output_net_capacitance;",
        f"  index_1 ({idx(C.SLEW)});",
        f"  index_2 ({idx(C.LOAD)});",
        "}",
        "power_lut_template (passive_POWER_7x1ds1) {",
        "  variable_1 : input_transition_time;",
        f"  index_1 ({idx(C.SLEW)});",
        "}",
    ]]
    for cell in C.CELLS:
        if cell in data["results"][corner]:
            L += cell_text(cell, data["results"][corner][cell], areas[cell], "  ")
    L.append("}")
    return "\n".join(L) + "\n"


def cell_text(cell, recs, area, i):
    f = FUNC[cell]
    arcs = [r for r in recs if r["kind"] == "arc"]
    toggles = [r for r in recs if r["kind"] == "toggle"]
    cons = [r for r in recs if r["kind"] == "constraint"]
    leak = [r for r in recs if r["kind"] == "leakage"][0]["states"]
    L = [f"cell ({cell}) {{"]
    b = "  "
    L.append(b + f"area : {area:.4f};")
    L.append(b + 'cell_footprint : "' + cell + '";')
    L.append(b + "dont_use : true;")
    L += [b + x for x in f["extra"]]
    L += [b + "pg_pin (VDD) {", b + "  pg_type : primary_power;", b + '  voltage_name : "VDD";', b + "}",
          b + "pg_pin (VSS) {", b + "  pg_type : primary_ground;", b + '  voltage_name : "VSS";', b + "}"]
    L.append(b + f"cell_leakage_power : {fmt(sum(v for _, v in leak) / len(leak))};")
    for when, v in leak:
        L += [b + "leakage_power () {", b + f"  value : {fmt(v)};", b + f'  when : "{when}";',
              b + '  related_pg_pin : "VDD";', b + "}"]
    st_pins, st_rows = f["statetable"]
    L.append(b + f"statetable ({st_pins}) {{")
    L.append(b + '  table : "' + (" ,\\\n" + b + "           ").join(st_rows) + ' ";')
    L.append(b + "}")
    L += [b + f"pin ({f['internal']}) {{", b + '  direction : "internal";', b + f'  internal_node : "{f["internal"]}";',
          b + "}"]
    # capacitances per pin
    caps = {}
    for r in arcs:
        c = caps.setdefault(r["related"], {"rise": [], "fall": []})
        c["rise"] += r["cap"]["rise"]
        c["fall"] += r["cap"]["fall"]
    for r in toggles:
        c = caps.setdefault(r["pin"], {"rise": [], "fall": []})
        c["rise"] += r["cap"]["rise"]
        c["fall"] += r["cap"]["fall"]
    for pin in PIN_ORDER[cell]:
        L.append(b + f"pin ({pin}) {{")
        p = b + "  "
        if pin in OUTPUTS[cell]:
            L.append(p + 'direction : "output";')
            L += [p + x for x in f["pins"][pin]]
            L += [p + 'related_power_pin : "VDD";', p + 'related_ground_pin : "VSS";',
                  p + "min_capacitance : 0.001;", p + f"max_capacitance : {fmt(C.LOAD[-1])};"]
            for r in [a for a in arcs if a["pin"] == pin]:
                L.append(p + "timing () {")
                q = p + "  "
                L += [q + f'related_pin : "{r["related"]}";', q + f"timing_sense : {r['sense']};",
                      q + f"timing_type : {r['type']};"]
                for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if t in r["tables"]:
                        L += table(q, t, "TIMING_DELAY_7x7ds1", r["tables"][t])
                L.append(p + "}")
            for r in [a for a in arcs if a["pin"] == pin]:
                L.append(p + "internal_power () {")
                q = p + "  "
                L += [q + f'related_pin : "{r["related"]}";', q + 'related_pg_pin : "VDD";']
                for t in ("rise_power", "fall_power"):
                    if t in r["tables"]:
                        L += table(q, t, "POWER_7x7ds1", r["tables"][t])
                L.append(p + "}")
        else:
            L.append(p + 'direction : "input";')
            L += [p + x for x in f["pins"][pin]]
            L += [p + 'related_power_pin : "VDD";', p + 'related_ground_pin : "VSS";',
                  p + f"max_transition : {fmt(C.SLEW[-1])};"]
            c = caps.get(pin)
            if not c or not c["rise"] or not c["fall"]:
                raise RuntimeError(f"{cell}: no capacitance measured for {pin}")
            rc = sum(c["rise"]) / len(c["rise"])
            fc = sum(c["fall"]) / len(c["fall"])
            L += [p + f"capacitance : {fmt((rc + fc) / 2)};", p + f"rise_capacitance : {fmt(rc)};",
                  p + f"rise_capacitance_range ({fmt(min(c['rise']))}, {fmt(max(c['rise']))});",
                  p + f"fall_capacitance : {fmt(fc)};",
                  p + f"fall_capacitance_range ({fmt(min(c['fall']))}, {fmt(max(c['fall']))});"]
            groups = {}
            for r in [x for x in cons if x["pin"] == pin]:
                groups.setdefault((r["related"], r["type"]), {})[r["rf"]] = r["values"]
            for (rel, ttype), rf in sorted(groups.items()):
                L.append(p + "timing () {")
                q = p + "  "
                L += [q + f'related_pin : "{rel}";', q + f"timing_type : {ttype};"]
                for k in ("rise", "fall"):
                    if k in rf:
                        L += table(q, f"{k}_constraint", "CONSTRAINT_4x4", rf[k], nslew=C.CSLEW, nload=C.CSLEW)
                L.append(p + "}")
            for r in [t for t in toggles if t["pin"] == pin]:
                L.append(p + "internal_power () {")
                q = p + "  "
                L += [q + f'when : "{r["when"]}";', q + 'related_pg_pin : "VDD";']
                L += table(q, "rise_power", "passive_POWER_7x1ds1", r["rise_power"], index2=False)
                L += table(q, "fall_power", "passive_POWER_7x1ds1", r["fall_power"], index2=False)
                L.append(p + "}")
        L.append(b + "}")
    L.append("}")
    return [i + l for l in L]

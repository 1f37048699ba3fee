/*
 etchphase_pcg_typ_1p20V_25C: the power-clock generator's row cells of etchphase (pcg_drv, pcg_clamp_gs, pcg_clamp_ref,
 pcg_q4_hv, pcg_q4_trim), single-height cells on the kit's CoreSite for the IHP SG13G2 open PDK.
 Written by flow/liberty/pcg_lib.py from lib/liberty/etchphase_pcg_tables.json; do not edit.
 ngspice-45 transients of each cell's Magic extraction (C only) with the kit's mos_tt
 models at 1.20 V, 25 C; inputs ideal ramps (20-80 % = table slew), delays 50-50 %,
 slews 20-80 %. The clamps, pcg_q4_hv and pcg_q4_trim have no timing arcs (analog parts of the
 generator): pin loads only. pcg_q4_hv (sg13_hv, rhigh and cap_cmim models at the passives' typ corner): a line's
 capacitance is small-signal (its own inverter conducts while the other lines are held): the other
 three lines held at VDD/2, AC analyses at 1 MHz with the line at 13 DC biases 0..VDD,
 the mean of Im(I)/(2 pi f V) over them (the charge from 0 to VDD over VDD, without the conduction;
 the same rising and falling). Its leakage: the power of every source in the four states PC2 = !PC0,
 PC3 = !PC1 (each line at the level its own inverter drives), lines held.
 pcg_q4_trim (cap_cmim models at the passives' typ corner): a Liberty pin has one
 capacitance, but P's and N's depend on the code T5..T0. The one written is the code-0 state (T0..T5
 low: every switch off, each capacitor's lower plate floating on its switch's junction): P 0.0543, N 0.0536 pF.
 With code 63 (every switch on, the whole bank on the line) P takes 0.3539, N 0.3532 pF (not written
 as pin capacitance; etchphase_pcg_tables.json, kind toggle_on). Both from a toggle 0 -> VDD -> 0 of
 the line, the other pins at 0; T0..T5 from their own toggles. Leakage: the power of every source
 with code 0 and code 63, P at VDD and N at 0, pins held.
*/
library (etchphase_pcg_typ_1p20V_25C) {
  comment : "characterised by etchphase flow/liberty/pcg_lib.py; simulator ngspice-45; netlists extractor: Magic 8.3.629, magicrc /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc, options: ext2spice lvs; ext2spice hierarchy off; ext2spice subcircuit top on; ext2spice cthresh 0 (C only, no R); models IHP SG13G2 cornerMOSlv.lib mos_tt";
  date : "2026-12-17";
  revision : "1";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (etchphase_pcg_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : etchphase_pcg_typ_1p20V_25C;
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (pcg_drv) {
    area : 18.1440;
    cell_footprint : "pcg_drv";
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 96.553;
    leakage_power () {
      value : 56.316;
      when : "!IN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 136.79;
      when : "IN";
      related_pg_pin : "VDD";
    }
    pin (IN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0049156;
      rise_capacitance : 0.0049182;
      fall_capacitance : 0.004913;
    }
    pin (OUT) {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!IN";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01414, 0.03784, 0.05398, 0.08066, 0.1253, 0.1997, 0.3238", \
            "0.02539, 0.07055, 0.08783, 0.11463, 0.1592, 0.2336, 0.3576", \
            "0.02741, 0.09313, 0.11773, 0.14807, 0.1928, 0.2674, 0.3912", \
            "0.02338, 0.12175, 0.1588, 0.20371, 0.2593, 0.3351, 0.4591", \
            "0.0028, 0.15132, 0.20678, 0.2752, 0.3602, 0.4636, 0.5941", \
            "-0.05614, 0.16427, 0.2502, 0.3555, 0.4855, 0.643, 0.8354", \
            "-0.1981, 0.1225, 0.2522, 0.4137, 0.6147, 0.8586, 1.1543"\
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00813, 0.03995, 0.0633, 0.10208, 0.1671, 0.2752, 0.4556", \
            "0.02428, 0.05111, 0.06928, 0.10367, 0.1673, 0.2753, 0.4556", \
            "0.03663, 0.07155, 0.08639, 0.11555, 0.172, 0.2756, 0.4558", \
            "0.05731, 0.10695, 0.12729, 0.15331, 0.1992, 0.2887, 0.4579", \
            "0.09133, 0.167, 0.19476, 0.2317, 0.2798, 0.3512, 0.4913", \
            "0.14756, 0.26384, 0.3069, 0.3608, 0.4285, 0.5146, 0.6322", \
            "0.2426, 0.4222, 0.4892, 0.5716, 0.6706, 0.7953, 0.9531"\
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039809, 0.16775, 0.25412, 0.39628, 0.6338, 1.0293, 1.6883", \
            "0.073739, 0.19965, 0.28644, 0.42923, 0.66744, 1.0635, 1.7229", \
            "0.10015, 0.23414, 0.32045, 0.4631, 0.70137, 1.0977, 1.7573", \
            "0.14179, 0.30626, 0.39149, 0.53309, 0.77091, 1.167, 1.8268", \
            "0.20936, 0.44102, 0.53704, 0.67717, 0.91335, 1.3083, 1.9674", \
            "0.32509, 0.64715, 0.78621, 0.96384, 1.2034, 1.5962, 2.2537", \
            "0.53207, 0.96634, 1.1643, 1.4222, 1.7546, 2.1789, 2.8314"\
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029083, 0.19775, 0.31526, 0.50962, 0.83506, 1.3775, 2.2815", \
            "0.038195, 0.19797, 0.3153, 0.50972, 0.83512, 1.3775, 2.2815", \
            "0.05489, 0.19839, 0.31555, 0.50996, 0.83519, 1.3776, 2.2816", \
            "0.079193, 0.21313, 0.31925, 0.51077, 0.8354, 1.3778, 2.2817", \
            "0.11381, 0.27249, 0.35903, 0.52556, 0.83593, 1.3781, 2.2823", \
            "0.1658, 0.39979, 0.49054, 0.62374, 0.88611, 1.385, 2.2818", \
            "0.25172, 0.5815, 0.72069, 0.89281, 1.1133, 1.5193, 2.3153"\
          );
        }
      }
      internal_power () {
        related_pin : "IN";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0066366, 0.0069065, 0.0069302, 0.0069449, 0.0069528, 0.006954, 0.0069588", \
            "0.006512, 0.0067976, 0.006726, 0.006808, 0.006882, 0.0069192, 0.0069408", \
            "0.0066412, 0.0068329, 0.0068041, 0.0068326, 0.0067728, 0.0069156, 0.0069024", \
            "0.0070329, 0.0068179, 0.0069043, 0.0069353, 0.0069372, 0.0066768, 0.0068328", \
            "0.0080121, 0.0072274, 0.0071803, 0.0071022, 0.0070716, 0.0070128, 0.00606", \
            "0.010214, 0.0085588, 0.0081902, 0.0079182, 0.0076176, 0.00753, 0.0069108", \
            "0.014916, 0.012062, 0.011197, 0.010265, 0.009522, 0.0085908, 0.0086388"\
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0014959, -0.00080767, -0.00070876, -0.00064069, -0.00059413, -0.00056371, -0.00054386", \
            "-0.0016815, -0.001317, -0.0011544, -0.00098788, -0.00084044, -0.00072782, -0.00064833", \
            "-0.0015483, -0.0014226, -0.0013177, -0.0011686, -0.0010055, -0.00085824, -0.00074267", \
            "-0.0011735, -0.0013579, -0.0013382, -0.0013086, -0.0011938, -0.001048, -0.0009063", \
            "-0.00026727, -0.00087191, -0.00099312, -0.0010922, -0.0010947, -0.0010647, -0.00097386", \
            "0.0017879, 0.00052863, 0.0001842, -0.00016854, -0.00046586, -0.00069626, -0.00081483", \
            "0.006305, 0.0039089, 0.0032274, 0.0024776, 0.0016992, 0.00095058, 0.00032021"\
          );
        }
      }
    }
  }
  cell (pcg_clamp_gs) {
    area : 76.2048;
    cell_footprint : "pcg_clamp_gs";
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 69.464;
    leakage_power () {
      value : 138.92;
      when : "!PH";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 0.0083933;
      when : "PH";
      related_pg_pin : "VDD";
    }
    pin (PH) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.036566;
      rise_capacitance : 0.036553;
      fall_capacitance : 0.036579;
    }
  }
  cell (pcg_clamp_ref) {
    area : 76.2048;
    cell_footprint : "pcg_clamp_ref";
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 413.25;
    leakage_power () {
      value : 826.5;
      when : "VREFP&!VREFN&!PH";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 0.0000001016;
      when : "VREFP&!VREFN&PH";
      related_pg_pin : "VDD";
    }
    pin (PH) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.038976;
      rise_capacitance : 0.038996;
      fall_capacitance : 0.038956;
    }
    pin (VREFP) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.023504;
      rise_capacitance : 0.023642;
      fall_capacitance : 0.023366;
    }
    pin (VREFN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.029748;
      rise_capacitance : 0.029678;
      fall_capacitance : 0.029819;
    }
  }
  cell (pcg_q4_hv) {
    area : 544.3200;
    cell_footprint : "pcg_q4_hv";
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 748.05;
    leakage_power () {
      value : 974.38;
      when : "!PC0&!PC1&PC2&PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 974.38;
      when : "!PC0&PC1&PC2&!PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 521.72;
      when : "PC0&!PC1&!PC2&PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 521.72;
      when : "PC0&PC1&!PC2&!PC3";
      related_pg_pin : "VDD";
    }
    pin (PC0) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.06837;
    }
    pin (PC1) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.078889;
    }
    pin (PC2) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.077658;
    }
    pin (PC3) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.077031;
    }
  }
  cell (pcg_q4_trim) {
    area : 823.7376;
    cell_footprint : "pcg_q4_trim";
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 301.96;
    leakage_power () {
      value : 0.0085296;
      when : "!T0&!T1&!T2&!T3&!T4&!T5";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 603.92;
      when : "T0&T1&T2&T3&T4&T5";
      related_pg_pin : "VDD";
    }
    pin (P) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.054257;
      rise_capacitance : 0.054268;
      fall_capacitance : 0.054246;
    }
    pin (N) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.053579;
      rise_capacitance : 0.053628;
      fall_capacitance : 0.053531;
    }
    pin (T0) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0017364;
      rise_capacitance : 0.0017368;
      fall_capacitance : 0.001736;
    }
    pin (T1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0018669;
      rise_capacitance : 0.0018648;
      fall_capacitance : 0.001869;
    }
    pin (T2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0029343;
      rise_capacitance : 0.0029291;
      fall_capacitance : 0.0029394;
    }
    pin (T3) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0056713;
      rise_capacitance : 0.0056384;
      fall_capacitance : 0.0057042;
    }
    pin (T4) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.011277;
      rise_capacitance : 0.011307;
      fall_capacitance : 0.011248;
    }
    pin (T5) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.021906;
      rise_capacitance : 0.022019;
      fall_capacitance : 0.021792;
    }
  }
}

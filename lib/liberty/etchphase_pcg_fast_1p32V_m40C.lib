/*
 etchphase_pcg_fast_1p32V_m40C: the power-clock generator's row cells of etchphase (pcg_drv, pcg_clamp_gs, pcg_clamp_ref,
 pcg_q4_hv, pcg_q4_trim), single-height cells on the kit's CoreSite for the IHP SG13G2 open PDK.
 Written by flow/liberty/pcg_lib.py from lib/liberty/etchphase_pcg_tables.json; do not edit.
 ngspice-45 transients of each cell's Magic extraction (C only) with the kit's mos_ff
 models at 1.32 V, -40 C; inputs ideal ramps (20-80 % = table slew), delays 50-50 %,
 slews 20-80 %. The clamps, pcg_q4_hv and pcg_q4_trim have no timing arcs (analog parts of the
 generator): pin loads only. pcg_q4_hv (sg13_hv, rhigh and cap_cmim models at the passives' bcs corner): a line's
 capacitance is small-signal (its own inverter conducts while the other lines are held): the other
 three lines held at VDD/2, AC analyses at 1 MHz with the line at 13 DC biases 0..VDD,
 the mean of Im(I)/(2 pi f V) over them (the charge from 0 to VDD over VDD, without the conduction;
 the same rising and falling). Its leakage: the power of every source in the four states PC2 = !PC0,
 PC3 = !PC1 (each line at the level its own inverter drives), lines held.
 pcg_q4_trim (cap_cmim models at the passives' bcs corner): a Liberty pin has one
 capacitance, but P's and N's depend on the code T5..T0. The one written is the code-0 state (T0..T5
 low: every switch off, each capacitor's lower plate floating on its switch's junction): P 0.0537, N 0.0531 pF.
 With code 63 (every switch on, the whole bank on the line) P takes 0.3231, N 0.3224 pF (not written
 as pin capacitance; etchphase_pcg_tables.json, kind toggle_on). Both from a toggle 0 -> VDD -> 0 of
 the line, the other pins at 0; T0..T5 from their own toggles. Leakage: the power of every source
 with code 0 and code 63, P at VDD and N at 0, pins held.
*/
library (etchphase_pcg_fast_1p32V_m40C) {
  comment : "characterised by etchphase flow/liberty/pcg_lib.py; simulator ngspice-45; netlists extractor: Magic 8.3.629, magicrc /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc, options: ext2spice lvs; ext2spice hierarchy off; ext2spice subcircuit top on; ext2spice cthresh 0 (C only, no R); models IHP SG13G2 cornerMOSlv.lib mos_ff";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (etchphase_pcg_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : etchphase_pcg_fast_1p32V_m40C;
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
    cell_leakage_power : 116.79;
    leakage_power () {
      value : 164.56;
      when : "!IN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 69.017;
      when : "IN";
      related_pg_pin : "VDD";
    }
    pin (IN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0051132;
      rise_capacitance : 0.0051169;
      fall_capacitance : 0.0051096;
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
            "0.01, 0.02643, 0.03669, 0.05361, 0.0819, 0.1291, 0.2078", \
            "0.01263, 0.05175, 0.06655, 0.08521, 0.1137, 0.1609, 0.2395", \
            "0.00843, 0.06431, 0.0855, 0.11176, 0.1449, 0.1925, 0.271", \
            "-0.00565, 0.07525, 0.10688, 0.14572, 0.1941, 0.2539, 0.3343", \
            "-0.04205, 0.07494, 0.12139, 0.17987, 0.2529, 0.3422, 0.4521", \
            "-0.12605, 0.04079, 0.1095, 0.1962, 0.305, 0.4413, 0.6073", \
            "-0.3085, -0.0765, 0.0234, 0.152, 0.3148, 0.5195, 0.7722"\
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075, 0.02552, 0.04063, 0.06543, 0.107, 0.1764, 0.292", \
            "0.02162, 0.0432, 0.05321, 0.07273, 0.109, 0.1767, 0.2922", \
            "0.03217, 0.06187, 0.07431, 0.09099, 0.1224, 0.1815, 0.2927", \
            "0.05016, 0.09298, 0.11013, 0.1321, 0.1619, 0.2098, 0.3074", \
            "0.08047, 0.14491, 0.16945, 0.2003, 0.2403, 0.2937, 0.3743", \
            "0.1326, 0.22966, 0.2667, 0.3127, 0.3698, 0.4461, 0.5421", \
            "0.2259, 0.3685, 0.4251, 0.4957, 0.5821, 0.6911, 0.8265"\
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027686, 0.11157, 0.16839, 0.26176, 0.41761, 0.677, 1.1091", \
            "0.056328, 0.14241, 0.19895, 0.29247, 0.44869, 0.70849, 1.1409", \
            "0.076702, 0.17572, 0.23179, 0.32467, 0.48051, 0.74023, 1.1727", \
            "0.11159, 0.24172, 0.29966, 0.39172, 0.54646, 0.80532, 1.2374", \
            "0.17376, 0.34556, 0.42473, 0.52888, 0.68246, 0.93895, 1.3694", \
            "0.28715, 0.50954, 0.61661, 0.76053, 0.95152, 1.2122, 1.6396", \
            "0.49927, 0.78634, 0.92554, 1.1178, 1.3815, 1.7307, 2.1881"\
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019121, 0.1321, 0.21094, 0.34133, 0.55967, 0.92358, 1.5301", \
            "0.033122, 0.13239, 0.21116, 0.34147, 0.55975, 0.92364, 1.5301", \
            "0.044379, 0.13917, 0.21252, 0.34175, 0.55985, 0.92371, 1.5302", \
            "0.060797, 0.16488, 0.22898, 0.34659, 0.56042, 0.92422, 1.5305", \
            "0.087397, 0.22715, 0.28759, 0.3888, 0.57827, 0.92444, 1.5312", \
            "0.13362, 0.31637, 0.40263, 0.51399, 0.6737, 0.97631, 1.5373", \
            "0.21759, 0.44496, 0.56075, 0.71912, 0.92563, 1.1962, 1.6716"\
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
            "0.0082364, 0.0085869, 0.0086423, 0.008682, 0.0086896, 0.0086962, 0.0087041", \
            "0.0085482, 0.0085656, 0.0086172, 0.0084068, 0.0085325, 0.0086526, 0.0086381", \
            "0.0092002, 0.0088097, 0.0087853, 0.0087164, 0.0086618, 0.0084797, 0.0086381", \
            "0.010789, 0.0095655, 0.0093735, 0.009242, 0.0090618, 0.0089285, 0.0082606", \
            "0.014269, 0.011768, 0.011149, 0.010613, 0.010164, 0.0097918, 0.0093971", \
            "0.021584, 0.017469, 0.016064, 0.01474, 0.013406, 0.012663, 0.01174", \
            "0.036625, 0.030363, 0.02789, 0.025194, 0.022308, 0.019573, 0.017155"\
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0024003, -0.0015354, -0.0013589, -0.0012257, -0.0011323, -0.0010706, -0.0010302", \
            "-0.0021175, -0.0020388, -0.0019088, -0.0017293, -0.0015317, -0.0013557, -0.0012197", \
            "-0.0015001, -0.0018544, -0.0018503, -0.0017968, -0.0016704, -0.001507, -0.0013492", \
            "-0.0000499235, -0.0010183, -0.0012225, -0.0014067, -0.0015204, -0.0015226, -0.0014443", \
            "0.00322, 0.0012404, 0.00070823, 0.00015323, -0.00031634, -0.00069963, -0.00097944", \
            "0.010321, 0.0066144, 0.0055672, 0.0044101, 0.0031904, 0.0019648, 0.00090782", \
            "0.02519, 0.018769, 0.016817, 0.014685, 0.012327, 0.0097589, 0.0071688"\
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
    cell_leakage_power : 24.628;
    leakage_power () {
      value : 49.263;
      when : "!PH";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : -0.0060085;
      when : "PH";
      related_pg_pin : "VDD";
    }
    pin (PH) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.035655;
      rise_capacitance : 0.035571;
      fall_capacitance : 0.03574;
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
    cell_leakage_power : 241.48;
    leakage_power () {
      value : 482.97;
      when : "VREFP&!VREFN&!PH";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : -0.0000002002;
      when : "VREFP&!VREFN&PH";
      related_pg_pin : "VDD";
    }
    pin (PH) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.037721;
      rise_capacitance : 0.037759;
      fall_capacitance : 0.037683;
    }
    pin (VREFP) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.024454;
      rise_capacitance : 0.024515;
      fall_capacitance : 0.024393;
    }
    pin (VREFN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.030647;
      rise_capacitance : 0.030212;
      fall_capacitance : 0.031082;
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
    cell_leakage_power : 159.37;
    leakage_power () {
      value : 202.11;
      when : "!PC0&!PC1&PC2&PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 202.12;
      when : "!PC0&PC1&PC2&!PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 116.62;
      when : "PC0&!PC1&!PC2&PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 116.62;
      when : "PC0&PC1&!PC2&!PC3";
      related_pg_pin : "VDD";
    }
    pin (PC0) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.066954;
    }
    pin (PC1) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.078227;
    }
    pin (PC2) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.076839;
    }
    pin (PC3) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.075339;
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
    cell_leakage_power : 1524.6;
    leakage_power () {
      value : 0.018757;
      when : "!T0&!T1&!T2&!T3&!T4&!T5";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 3049.1;
      when : "T0&T1&T2&T3&T4&T5";
      related_pg_pin : "VDD";
    }
    pin (P) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.05366;
      rise_capacitance : 0.053711;
      fall_capacitance : 0.053609;
    }
    pin (N) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.053055;
      rise_capacitance : 0.053076;
      fall_capacitance : 0.053035;
    }
    pin (T0) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0017243;
      rise_capacitance : 0.0017644;
      fall_capacitance : 0.0016843;
    }
    pin (T1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001931;
      rise_capacitance : 0.0019273;
      fall_capacitance : 0.0019348;
    }
    pin (T2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0029406;
      rise_capacitance : 0.0029946;
      fall_capacitance : 0.0028866;
    }
    pin (T3) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0058551;
      rise_capacitance : 0.0058426;
      fall_capacitance : 0.0058676;
    }
    pin (T4) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.011599;
      rise_capacitance : 0.01162;
      fall_capacitance : 0.011578;
    }
    pin (T5) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.022216;
      rise_capacitance : 0.022669;
      fall_capacitance : 0.021763;
    }
  }
}

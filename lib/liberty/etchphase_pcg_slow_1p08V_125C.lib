/*
 etchphase_pcg_slow_1p08V_125C: the power-clock generator's row cells of etchphase (pcg_drv, pcg_clamp_gs, pcg_clamp_ref,
 pcg_q4_hv, pcg_q4_trim), single-height cells on the kit's CoreSite for the IHP SG13G2 open PDK.
 Written by flow/liberty/pcg_lib.py from lib/liberty/etchphase_pcg_tables.json; do not edit.
 ngspice-45 transients of each cell's Magic extraction (C only) with the kit's mos_ss
 models at 1.08 V, 125 C; inputs ideal ramps (20-80 % = table slew), delays 50-50 %,
 slews 20-80 %. The clamps, pcg_q4_hv and pcg_q4_trim have no timing arcs (analog parts of the
 generator): pin loads only. pcg_q4_hv (sg13_hv, rhigh and cap_cmim models at the passives' wcs corner): a line's
 capacitance is small-signal (its own inverter conducts while the other lines are held): the other
 three lines held at VDD/2, AC analyses at 1 MHz with the line at 13 DC biases 0..VDD,
 the mean of Im(I)/(2 pi f V) over them (the charge from 0 to VDD over VDD, without the conduction;
 the same rising and falling). Its leakage: the power of every source in the four states PC2 = !PC0,
 PC3 = !PC1 (each line at the level its own inverter drives), lines held.
 pcg_q4_trim (cap_cmim models at the passives' wcs corner): a Liberty pin has one
 capacitance, but P's and N's depend on the code T5..T0. The one written is the code-0 state (T0..T5
 low: every switch off, each capacitor's lower plate floating on its switch's junction): P 0.0549, N 0.0542 pF.
 With code 63 (every switch on, the whole bank on the line) P takes 0.3847, N 0.3841 pF (not written
 as pin capacitance; etchphase_pcg_tables.json, kind toggle_on). Both from a toggle 0 -> VDD -> 0 of
 the line, the other pins at 0; T0..T5 from their own toggles. Leakage: the power of every source
 with code 0 and code 63, P at VDD and N at 0, pins held.
*/
library (etchphase_pcg_slow_1p08V_125C) {
  comment : "characterised by etchphase flow/liberty/pcg_lib.py; simulator ngspice-45; netlists extractor: Magic 8.3.629, magicrc /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc, options: ext2spice lvs; ext2spice hierarchy off; ext2spice subcircuit top on; ext2spice cthresh 0 (C only, no R); models IHP SG13G2 cornerMOSlv.lib mos_ss";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (etchphase_pcg_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : etchphase_pcg_slow_1p08V_125C;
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
    cell_leakage_power : 651.44;
    leakage_power () {
      value : 51.752;
      when : "!IN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1251.1;
      when : "IN";
      related_pg_pin : "VDD";
    }
    pin (IN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.004732;
      rise_capacitance : 0.0047291;
      fall_capacitance : 0.0047349;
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
            "0.0186, 0.05538, 0.08078, 0.1227, 0.193, 0.3101, 0.5052", \
            "0.03919, 0.09089, 0.11639, 0.1583, 0.2285, 0.3456, 0.5407", \
            "0.04777, 0.12343, 0.15163, 0.1938, 0.2639, 0.3809, 0.576", \
            "0.05376, 0.16974, 0.2123, 0.2637, 0.3351, 0.452, 0.647", \
            "0.04755, 0.22886, 0.2943, 0.3733, 0.471, 0.5942, 0.7894", \
            "0.00797, 0.2892, 0.3923, 0.5167, 0.6684, 0.8509, 1.0728", \
            "-0.1096, 0.318, 0.4807, 0.6779, 0.9165, 1.2027, 1.5458"\
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01077, 0.06202, 0.09835, 0.1584, 0.259, 0.4266, 0.7062", \
            "0.02765, 0.06666, 0.09945, 0.1587, 0.2591, 0.4269, 0.7063", \
            "0.04224, 0.08298, 0.10946, 0.1625, 0.2594, 0.427, 0.7064", \
            "0.06743, 0.12377, 0.1472, 0.1885, 0.2714, 0.4287, 0.707", \
            "0.10969, 0.19374, 0.2263, 0.2681, 0.3317, 0.4627, 0.7141", \
            "0.17879, 0.3106, 0.3588, 0.4189, 0.4964, 0.5985, 0.7979", \
            "0.292, 0.5041, 0.5788, 0.6699, 0.7826, 0.9232, 1.1021"\
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06511, 0.28229, 0.42931, 0.67168, 1.077, 1.752, 2.8769", \
            "0.098754, 0.3143, 0.46241, 0.70589, 1.1121, 1.7879, 2.9133", \
            "0.13493, 0.34912, 0.497, 0.7407, 1.1473, 1.8235, 2.9493", \
            "0.19197, 0.42272, 0.56955, 0.81248, 1.2191, 1.8956, 3.0218", \
            "0.28094, 0.5738, 0.71942, 0.96103, 1.3659, 2.042, 3.1683", \
            "0.42399, 0.85035, 1.0227, 1.2632, 1.6662, 2.3406, 3.4658", \
            "0.66646, 1.2754, 1.5313, 1.8547, 2.2737, 2.9433, 4.0651"\
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051292, 0.33764, 0.53711, 0.86701, 1.4194, 2.3401, 3.8745", \
            "0.052817, 0.33777, 0.5372, 0.86705, 1.4194, 2.3401, 3.8745", \
            "0.066258, 0.33795, 0.53717, 0.86719, 1.4195, 2.3401, 3.8745", \
            "0.099941, 0.33844, 0.53749, 0.8673, 1.4197, 2.3403, 3.8746", \
            "0.1505, 0.36902, 0.54569, 0.86814, 1.4207, 2.3408, 3.8747", \
            "0.22375, 0.4946, 0.63028, 0.90335, 1.4224, 2.3406, 3.8749", \
            "0.33279, 0.74769, 0.90304, 1.1129, 1.5354, 2.3596, 3.875"\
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
            "0.0052676, 0.0054222, 0.0054584, 0.0054266, 0.0054691, 0.00544, 0.0054432", \
            "0.0051366, 0.0053518, 0.0053643, 0.0054106, 0.0054302, 0.0054432, 0.0054367", \
            "0.0051164, 0.0053206, 0.0054213, 0.0053536, 0.0054086, 0.0054302, 0.005494", \
            "0.0051927, 0.0053023, 0.0053708, 0.0054015, 0.0052769, 0.0053892, 0.0053978", \
            "0.0054873, 0.0053507, 0.0053856, 0.0054069, 0.0054227, 0.004982, 0.0052672", \
            "0.0062428, 0.0056634, 0.0055701, 0.0055574, 0.0056419, 0.0050987, 0.0053341", \
            "0.0079636, 0.0066978, 0.0064022, 0.0060793, 0.005751, 0.0059281, 0.0057186"\
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00074966, -0.00027698, -0.00022256, -0.00018096, -0.00014845, -0.00011969, -0.0000849382", \
            "-0.0010398, -0.0006301, -0.0005003, -0.00038371, -0.00028774, -0.00021096, -0.00014443", \
            "-0.001046, -0.00078011, -0.00064738, -0.0005138, -0.000389, -0.00028277, -0.00019201", \
            "-0.00094616, -0.00085934, -0.00077892, -0.0006986, -0.00056381, -0.00042978, -0.00030787", \
            "-0.00063878, -0.00079309, -0.00078275, -0.0007539, -0.00065634, -0.00053455, -0.00039688", \
            "0.00010323, -0.00038424, -0.00048837, -0.00057217, -0.00059774, -0.00056672, -0.00047634", \
            "0.0017714, 0.00077791, 0.00049707, 0.00021299, -0.0000338913, -0.00021703, -0.00030753"\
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
    cell_leakage_power : 2353.9;
    leakage_power () {
      value : 4707.7;
      when : "!PH";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 0.0020384;
      when : "PH";
      related_pg_pin : "VDD";
    }
    pin (PH) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.03689;
      rise_capacitance : 0.037988;
      fall_capacitance : 0.035793;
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
    cell_leakage_power : 3365.9;
    leakage_power () {
      value : 6731.8;
      when : "VREFP&!VREFN&!PH";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 0.0000251112;
      when : "VREFP&!VREFN&PH";
      related_pg_pin : "VDD";
    }
    pin (PH) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.040843;
      rise_capacitance : 0.040838;
      fall_capacitance : 0.040848;
    }
    pin (VREFP) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.022735;
      rise_capacitance : 0.022954;
      fall_capacitance : 0.022517;
    }
    pin (VREFN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.028273;
      rise_capacitance : 0.027878;
      fall_capacitance : 0.028668;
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
    cell_leakage_power : 9672.9;
    leakage_power () {
      value : 11952;
      when : "!PC0&!PC1&PC2&PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 11952;
      when : "!PC0&PC1&PC2&!PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 7393.6;
      when : "PC0&!PC1&!PC2&PC3";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 7393.6;
      when : "PC0&PC1&!PC2&!PC3";
      related_pg_pin : "VDD";
    }
    pin (PC0) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.070237;
    }
    pin (PC1) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.080811;
    }
    pin (PC2) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.079601;
    }
    pin (PC3) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.079081;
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
    cell_leakage_power : 51.109;
    leakage_power () {
      value : 0.015347;
      when : "!T0&!T1&!T2&!T3&!T4&!T5";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 102.2;
      when : "T0&T1&T2&T3&T4&T5";
      related_pg_pin : "VDD";
    }
    pin (P) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.054882;
      rise_capacitance : 0.054946;
      fall_capacitance : 0.054818;
    }
    pin (N) {
      direction : "inout";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.054223;
      rise_capacitance : 0.054302;
      fall_capacitance : 0.054144;
    }
    pin (T0) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0016723;
      rise_capacitance : 0.0016702;
      fall_capacitance : 0.0016744;
    }
    pin (T1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0018154;
      rise_capacitance : 0.0018087;
      fall_capacitance : 0.001822;
    }
    pin (T2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0028277;
      rise_capacitance : 0.0028031;
      fall_capacitance : 0.0028522;
    }
    pin (T3) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0054748;
      rise_capacitance : 0.0054321;
      fall_capacitance : 0.0055176;
    }
    pin (T4) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.010844;
      rise_capacitance : 0.010867;
      fall_capacitance : 0.010821;
    }
    pin (T5) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.021317;
      rise_capacitance : 0.021187;
      fall_capacitance : 0.021447;
    }
  }
}

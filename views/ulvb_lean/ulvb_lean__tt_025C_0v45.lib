library (ulvb_lean__tt_025C_0v45) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1us";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.45;
  operating_conditions (tt_025C_0v45) {
    process : 1;
    temperature : 25;
    voltage : 0.45;
  }
  default_operating_conditions : tt_025C_0v45;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  voltage_map (VPWR, 0.45);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.45);
  voltage_map (VNB, 0);
  default_max_transition : 192;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.8, 3, 12, 48");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.8, 3, 12, 48");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  cell (ulvb_lean__tap) {
    area : 4.6920;
    cell_footprint : "tap";
    is_tap_cell : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (ulvb_lean__boot_conv) {
    area : 110.2620;
    cell_footprint : "boot_conv";
    cell_leakage_power : 0.00198;
    leakage_power () {
      when : "!A";
      value : 0.003726;
    }
    leakage_power () {
      when : "A";
      value : 0.0002335;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00877;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.76, 2.902, 3.338, 4.289, 5.975",\
            "3.033, 3.11, 3.549, 4.47, 6.15",\
            "3.993, 4.123, 4.573, 5.493, 7.137",\
            "8.579, 8.683, 9.11, 10.03, 11.66",\
            "25.18, 25.37, 26.15, 27.8, 30.04" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.277, 1.306, 1.6, 2.402, 4.159",\
            "1.768, 1.189, 1.609, 2.389, 4.054",\
            "1.677, 1.171, 1.585, 2.345, 4.04",\
            "1.2, 1.226, 1.596, 2.401, 3.85",\
            "3.727, 3.595, 3.612, 3.998, 4.952" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.011, 7.228, 7.895, 9.061, 11.34",\
            "7.295, 7.259, 8, 9.184, 11.45",\
            "7.877, 8.017, 8.524, 9.679, 11.93",\
            "12.4, 12.45, 13.14, 14.25, 16.46",\
            "30.61, 30.88, 31.48, 32.61, 34.82" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.382, 4.213, 3.188, 3.789, 6.153",\
            "3.912, 3.798, 3.131, 3.877, 6.195",\
            "4.165, 3.657, 3.043, 3.786, 6.111",\
            "3.501, 3.555, 3.029, 3.726, 6.036",\
            "3.591, 3.673, 3.208, 3.73, 5.865" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004762, 0.004763, 0.004823, 0.004864, 0.004874",\
            "0.004756, 0.004762, 0.004787, 0.004759, 0.004878",\
            "0.004886, 0.004814, 0.004793, 0.004886, 0.004899",\
            "0.004759, 0.004715, 0.004702, 0.00471, 0.004756",\
            "0.004824, 0.00475, 0.004645, 0.004681, 0.004722" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009718, 0.01025, 0.01015, 0.01018, 0.01024",\
            "0.01018, 0.01023, 0.01014, 0.01018, 0.01024",\
            "0.01004, 0.01011, 0.01011, 0.01017, 0.01021",\
            "0.01041, 0.01009, 0.01011, 0.01015, 0.0102",\
            "0.009775, 0.009961, 0.01006, 0.0101, 0.01014" );
        }
      }
    }
  }
  cell (ulvb_lean__boot_ee) {
    area : 119.6460;
    cell_footprint : "boot_ee";
    cell_leakage_power : 0.04606;
    leakage_power () {
      when : "!A";
      value : 0.03681;
    }
    leakage_power () {
      when : "A";
      value : 0.05532;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0116;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.251, 3.464, 3.991, 5.222, 7.669",\
            "3.444, 3.644, 4.162, 5.357, 7.72",\
            "4.459, 4.652, 5.162, 6.317, 8.534",\
            "8.964, 9.161, 9.659, 10.85, 13.04",\
            "26.12, 26.49, 27.32, 29.02, 31.63" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.772, 1.438, 1.967, 3.206, 6.619",\
            "1.571, 1.399, 1.925, 3.135, 6.319",\
            "1.544, 1.355, 1.894, 3.023, 5.965",\
            "1.648, 1.482, 1.87, 3.018, 5.821",\
            "3.774, 3.865, 3.597, 4.271, 6.427" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "10.69, 10.98, 11.82, 13.52, 16.83",\
            "10.79, 11.18, 11.92, 13.61, 16.9",\
            "11.46, 11.8, 12.59, 14.34, 17.64",\
            "15.65, 15.99, 16.75, 18.29, 21.47",\
            "34.34, 34.66, 35.45, 37, 40.16" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4.13, 4.785, 4.826, 5.789, 9.09",\
            "4.399, 4.551, 4.985, 5.709, 9.239",\
            "4.854, 5.112, 4.603, 5.526, 9.105",\
            "4.286, 4.306, 4.405, 5.332, 8.885",\
            "4.103, 4.122, 4.44, 5.418, 8.711" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00549, 0.005551, 0.005534, 0.005591, 0.005563",\
            "0.005484, 0.005546, 0.005532, 0.005594, 0.005562",\
            "0.005449, 0.005528, 0.005495, 0.005576, 0.005572",\
            "0.005352, 0.005364, 0.005359, 0.005396, 0.005397",\
            "0.005577, 0.005087, 0.005304, 0.005287, 0.005342" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01066, 0.01092, 0.01078, 0.01082, 0.01087",\
            "0.01062, 0.01081, 0.01076, 0.0108, 0.01085",\
            "0.01084, 0.01083, 0.01074, 0.01076, 0.01081",\
            "0.01083, 0.01086, 0.01073, 0.01076, 0.01082",\
            "0.01055, 0.01071, 0.01072, 0.01075, 0.01079" );
        }
      }
    }
  }
  cell (ulvb_lean__buf_8) {
    area : 30.4980;
    cell_footprint : "buf";
    cell_leakage_power : 0.01834;
    leakage_power () {
      when : "!A";
      value : 0.01481;
    }
    leakage_power () {
      when : "A";
      value : 0.02187;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004668;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4.416, 4.618, 5.294, 8.582, 21.37",\
            "4.662, 4.87, 5.573, 8.842, 21.64",\
            "5.486, 5.491, 6.298, 9.559, 22.37",\
            "10.28, 10.5, 11.3, 14.56, 27.38",\
            "28.51, 28.85, 29.81, 32.92, 45.7" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.509, 2.606, 4.22, 10.4, 36.37",\
            "3.468, 2.598, 4.275, 10.37, 36.39",\
            "2.756, 2.432, 3.981, 10.54, 36.41",\
            "2.74, 2.536, 4.261, 10.36, 36.39",\
            "3.11, 3.425, 4.936, 10.69, 36.37" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.358, 9.694, 10.76, 13.11, 21.86",\
            "9.616, 9.974, 11, 13.37, 22.11",\
            "10.37, 10.74, 12.02, 14.01, 22.68",\
            "15.32, 15.62, 16.64, 19.04, 27.76",\
            "34.62, 34.87, 35.73, 38.19, 46.91" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4.682, 4.783, 4.945, 8.964, 26.11",\
            "4.683, 4.532, 4.82, 8.983, 26.1",\
            "4.342, 4.396, 5.234, 8.774, 26.15",\
            "4.449, 4.982, 4.71, 8.807, 26.05",\
            "3.902, 3.997, 4.739, 8.934, 26.06" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002775, 0.002831, 0.002875, 0.002957, 0.002864",\
            "0.002767, 0.002835, 0.002879, 0.002944, 0.002867",\
            "0.002866, 0.002867, 0.002884, 0.00276, 0.002865",\
            "0.002791, 0.002836, 0.002834, 0.002904, 0.002845",\
            "0.002622, 0.002552, 0.002607, 0.002718, 0.002613" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004034, 0.004015, 0.004017, 0.004046, 0.00405",\
            "0.004036, 0.003984, 0.003999, 0.004036, 0.004046",\
            "0.003945, 0.003939, 0.003979, 0.004026, 0.004065",\
            "0.004019, 0.00401, 0.003962, 0.004003, 0.004013",\
            "0.003785, 0.003866, 0.003893, 0.003931, 0.003911" );
        }
      }
    }
  }
  cell (ulvb_lean__clkbuf_16) {
    area : 58.6500;
    cell_footprint : "clkbuf";
    cell_leakage_power : 0.03185;
    leakage_power () {
      when : "!A";
      value : 0.01925;
    }
    leakage_power () {
      when : "A";
      value : 0.04446;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01146;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.57, 7.788, 8.272, 10.02, 16.52",\
            "7.802, 8.026, 8.53, 10.25, 16.78",\
            "8.556, 8.675, 9.218, 11.31, 17.79",\
            "13.46, 13.66, 14.18, 15.92, 22.42",\
            "32.43, 32.55, 33.07, 34.83, 41.31" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.748, 4.249, 4.064, 7.039, 19.51",\
            "4.203, 4.262, 4.053, 6.911, 19.5",\
            "3.82, 3.86, 3.917, 7.053, 19.52",\
            "4.146, 4.246, 3.97, 6.927, 19.46",\
            "3.024, 3.535, 3.755, 6.932, 19.52" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.807, 6.955, 7.486, 8.75, 13.12",\
            "7.07, 7.214, 7.75, 9.009, 13.38",\
            "7.936, 8.076, 8.419, 9.665, 14.06",\
            "12.86, 12.96, 13.45, 14.7, 19.11",\
            "31.96, 32.09, 32.51, 33.78, 38.22" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.773, 3.748, 3.211, 5.142, 13.87",\
            "3.694, 3.711, 3.191, 5.128, 13.86",\
            "3.948, 3.813, 3.187, 5.014, 13.82",\
            "3.143, 3.411, 3.126, 5.129, 13.83",\
            "2.698, 2.758, 3.118, 5.08, 13.83" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006478, 0.006025, 0.005529, 0.005596, 0.005489",\
            "0.005751, 0.005979, 0.005526, 0.005588, 0.005486",\
            "0.006398, 0.005396, 0.005473, 0.005575, 0.005479",\
            "0.005464, 0.006569, 0.005466, 0.00577, 0.005432",\
            "0.005161, 0.005222, 0.005269, 0.005323, 0.005252" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008487, 0.008221, 0.008385, 0.008454, 0.008491",\
            "0.008629, 0.008331, 0.008392, 0.008452, 0.008494",\
            "0.008425, 0.008366, 0.008379, 0.008451, 0.008464",\
            "0.008247, 0.008278, 0.008316, 0.008388, 0.008438",\
            "0.008119, 0.008109, 0.008165, 0.008226, 0.008295" );
        }
      }
    }
  }
  cell (ulvb_lean__decap) {
    area : 18.7680;
    cell_footprint : "decap";
    is_decap_cell : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_lean__fill_1) {
    area : 2.3460;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_lean__fill_2) {
    area : 4.6920;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_lean__fill_4) {
    area : 9.3840;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_lean__fill_8) {
    area : 18.7680;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_lean__inv_16) {
    area : 44.5740;
    cell_footprint : "inv";
    cell_leakage_power : 0.0252;
    leakage_power () {
      when : "!A";
      value : 0.04154;
    }
    leakage_power () {
      when : "A";
      value : 0.008865;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.03211;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.917, 1.029, 1.418, 3.029, 9.471",\
            "1.167, 1.261, 1.672, 3.361, 9.77",\
            "2.256, 2.368, 2.87, 4.519, 10.91",\
            "6.534, 6.781, 7.479, 9.145, 15.58",\
            "21.01, 21.74, 23.52, 27.46, 34.47" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.628, 1.764, 2.523, 5.977, 18.72",\
            "1.623, 1.628, 2.525, 5.833, 18.63",\
            "1.683, 1.827, 2.421, 5.813, 18.7",\
            "2.963, 3.173, 3.692, 6.05, 18.69",\
            "10.44, 10.75, 10.82, 11.57, 20.68" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.6638, 0.7306, 1.022, 2.125, 6.457",\
            "0.9604, 0.999, 1.314, 2.373, 6.712",\
            "2.031, 2.083, 2.444, 3.513, 7.748",\
            "5.934, 6.097, 6.87, 8.156, 12.43",\
            "18.4, 19.14, 21.02, 25.12, 31.2" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9784, 1.051, 1.69, 4.009, 13.08",\
            "1.09, 1.161, 1.651, 3.879, 13.08",\
            "1.183, 1.446, 1.767, 4.061, 13",\
            "2.817, 2.888, 3.237, 4.79, 13.16",\
            "11.08, 11.31, 11.69, 12.28, 16.66" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005902, 0.005856, 0.0059, 0.005897, 0.005817",\
            "0.005853, 0.005835, 0.005798, 0.005873, 0.005727",\
            "0.005862, 0.005847, 0.005792, 0.00587, 0.005775",\
            "0.005644, 0.005606, 0.005638, 0.00567, 0.005594",\
            "0.005581, 0.00573, 0.005618, 0.005623, 0.00547" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002471, -0.000249, -0.0002293, -0.0002433, -0.0002461",\
            "-0.000308, -0.0002722, -0.0002437, -0.000294, -0.0002459",\
            "-0.0003737, -0.0003616, -0.0003247, -0.0002992, -0.0002627",\
            "-0.0005171, -0.0005163, -0.0004751, -0.000393, -0.0003145",\
            "-0.0006332, -0.0006248, -0.0005438, -0.0004979, -0.0004042" );
        }
      }
    }
  }
  cell (ulvb_lean__inv_4) {
    area : 16.4220;
    cell_footprint : "inv";
    cell_leakage_power : 0.006298;
    leakage_power () {
      when : "!A";
      value : 0.01038;
    }
    leakage_power () {
      when : "A";
      value : 0.002215;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.007988;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.001, 1.414, 3.067, 9.465, 35.11",\
            "1.254, 1.668, 3.288, 9.722, 35.37",\
            "2.034, 2.785, 4.365, 10.85, 36.53",\
            "6.718, 7.382, 9.039, 15.37, 41.11",\
            "21.57, 23.52, 27.46, 34.47, 60.11" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.817, 2.606, 6.014, 18.67, 70.7",\
            "1.818, 2.52, 5.93, 18.67, 70.7",\
            "2.352, 2.759, 6.008, 18.67, 70.72",\
            "3.132, 3.897, 6.255, 18.68, 70.72",\
            "10.72, 10.89, 11.57, 20.67, 70.72" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7138, 1.025, 2.125, 6.457, 23.7",\
            "0.978, 1.276, 2.376, 6.712, 23.96",\
            "1.644, 2.369, 3.517, 7.747, 24.56",\
            "6.055, 6.706, 8.01, 12.43, 29.55",\
            "18.99, 21.02, 25.12, 31.2, 48.47" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.03, 1.912, 4.169, 13.08, 49.11",\
            "1.056, 1.743, 4.128, 13.07, 49.11",\
            "1.959, 1.768, 3.888, 13, 49.14",\
            "2.87, 3.328, 5.113, 13.16, 49.1",\
            "11.28, 11.68, 12.26, 16.65, 49.37" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001488, 0.001507, 0.001324, 0.001447, 0.00148",\
            "0.001483, 0.0015, 0.001423, 0.00144, 0.001474",\
            "0.001466, 0.001476, 0.001309, 0.001445, 0.001473",\
            "0.001445, 0.001426, 0.001319, 0.001406, 0.001448",\
            "0.00143, 0.00152, 0.001389, 0.001374, 0.001356" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-6.852e-05, -6.974e-05, -6.969e-05, -7.012e-05, -6.987e-05",\
            "-7.854e-05, -7.53e-05, -6.85e-05, -7.082e-05, -7.002e-05",\
            "-0.0001052, -9.024e-05, -7.831e-05, -7.506e-05, -7.202e-05",\
            "-0.0001367, -0.0001278, -0.0001063, -8.788e-05, -7.87e-05",\
            "-0.0001697, -0.0001554, -0.0001383, -0.0001142, -9.269e-05" );
        }
      }
    }
  }
  cell (ulvb_lean__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
    cell_leakage_power : 9.758e-08;
    leakage_power () {
      value : 9.758e-08;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (ulvb_lean__tie_lo) {
    area : 9.3840;
    cell_footprint : "tie_lo";
    cell_leakage_power : 9.758e-08;
    leakage_power () {
      value : 9.758e-08;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}

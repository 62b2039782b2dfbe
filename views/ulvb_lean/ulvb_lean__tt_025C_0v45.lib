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
    area : 107.9160;
    cell_footprint : "boot_conv";
    cell_leakage_power : 0.0391;
    leakage_power () {
      when : "!A";
      value : 0.02784;
    }
    leakage_power () {
      when : "A";
      value : 0.05035;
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
      capacitance : 0.008971;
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
            "2.434, 2.631, 3.049, 3.923, 5.365",\
            "2.702, 2.824, 3.268, 4.117, 5.548",\
            "3.677, 3.871, 4.265, 5.114, 6.543",\
            "8.239, 8.398, 8.823, 9.7, 11.1",\
            "24.75, 25.09, 25.7, 27.44, 29.54" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.216, 1.112, 1.428, 2.114, 3.268",\
            "1.023, 1.148, 1.422, 2.094, 3.206",\
            "1.235, 1.136, 1.42, 2.083, 3.192",\
            "0.9782, 1.094, 1.439, 2.128, 3.178",\
            "3.916, 3.864, 3.806, 3.845, 4.461" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5.426, 5.389, 6.107, 7.748, 11.12",\
            "5.224, 5.502, 6.221, 7.876, 11.19",\
            "5.924, 5.96, 6.705, 8.537, 11.69",\
            "10.42, 10.69, 11.29, 12.93, 16.26",\
            "28.25, 28.49, 29.42, 31.15, 34.63" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.29, 2.711, 2.754, 4.515, 7.701",\
            "3.779, 2.687, 2.67, 4.458, 7.738",\
            "3.758, 2.767, 2.615, 4.441, 7.661",\
            "1.997, 2.137, 2.595, 4.413, 7.57",\
            "2.89, 2.821, 3.392, 4.759, 7.847" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003679, 0.003763, 0.003677, 0.003748, 0.00371",\
            "0.003675, 0.003682, 0.003684, 0.003741, 0.003738",\
            "0.003713, 0.003718, 0.003707, 0.003706, 0.003712",\
            "0.003548, 0.003516, 0.003582, 0.003591, 0.003626",\
            "0.003708, 0.003855, 0.003653, 0.003663, 0.003653" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009987, 0.009809, 0.009839, 0.009854, 0.009898",\
            "0.009751, 0.009867, 0.00981, 0.009846, 0.009888",\
            "0.009759, 0.009788, 0.009787, 0.009837, 0.009863",\
            "0.009751, 0.009772, 0.009771, 0.009797, 0.009828",\
            "0.009734, 0.009723, 0.009782, 0.009778, 0.009775" );
        }
      }
    }
  }
  cell (ulvb_lean__boot_ee) {
    area : 126.6840;
    cell_footprint : "boot_ee";
    cell_leakage_power : 0.00847;
    leakage_power () {
      when : "!A";
      value : 0.01643;
    }
    leakage_power () {
      when : "A";
      value : 0.0005112;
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
      capacitance : 0.01203;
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
            "2.916, 3.133, 3.671, 4.851, 7.032",\
            "3.107, 3.307, 3.863, 4.994, 7.107",\
            "4.14, 4.348, 4.789, 6.013, 8.04",\
            "8.633, 8.826, 9.424, 10.54, 12.59",\
            "25.41, 25.8, 26.83, 28.61, 31.15" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.399, 1.379, 1.844, 2.941, 5.302",\
            "1.21, 1.313, 1.812, 2.879, 5.125",\
            "1.397, 1.315, 1.761, 2.806, 4.961",\
            "1.274, 1.32, 1.792, 2.848, 4.981",\
            "3.674, 3.303, 3.533, 4.279, 5.877" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.51, 6.966, 7.757, 9.871, 14.02",\
            "6.612, 7.034, 7.854, 9.959, 14.09",\
            "7.281, 7.664, 8.485, 10.59, 14.7",\
            "11.61, 11.99, 12.77, 14.79, 18.75",\
            "30.18, 30.53, 31.38, 33.49, 37.51" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.048, 3.098, 3.443, 5.634, 9.144",\
            "2.948, 3.037, 3.438, 5.639, 9.061",\
            "3.268, 2.542, 3.461, 5.582, 9.189",\
            "2.959, 2.384, 3.294, 5.316, 8.82",\
            "3.591, 3.654, 3.96, 5.574, 8.981" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004803, 0.004809, 0.00481, 0.004832, 0.004846",\
            "0.004806, 0.004815, 0.004797, 0.004851, 0.004855",\
            "0.004875, 0.004873, 0.004863, 0.004869, 0.004852",\
            "0.004694, 0.004703, 0.004686, 0.004719, 0.004743",\
            "0.005033, 0.004731, 0.004787, 0.00485, 0.004799" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.2, 0.8, 3, 12, 48");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01112, 0.01116, 0.01115, 0.0112, 0.01123",\
            "0.0111, 0.01113, 0.01113, 0.01117, 0.01121",\
            "0.01105, 0.01111, 0.01108, 0.01112, 0.01117",\
            "0.0112, 0.01103, 0.01109, 0.01113, 0.01114",\
            "0.01099, 0.01099, 0.01107, 0.01111, 0.01114" );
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

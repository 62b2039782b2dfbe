library (ulvb_lean__ss_n40C_0v45) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1us";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.45;
  operating_conditions (ss_n40C_0v45) {
    process : 1;
    temperature : -40;
    voltage : 0.45;
  }
  default_operating_conditions : ss_n40C_0v45;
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
  default_max_transition : 9.6e+05;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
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
    cell_leakage_power : 9.085e-07;
    leakage_power () {
      when : "!A";
      value : 4.254e-07;
    }
    leakage_power () {
      when : "A";
      value : 1.392e-06;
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
      capacitance : 0.009007;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1478, 1742, 2687, 6325, 2.142e+04",\
            "2632, 2792, 3391, 5926, 1.63e+04",\
            "5220, 5756, 7764, 1.213e+04, 2.81e+04",\
            "1.653e+04, 1.752e+04, 2.101e+04, 2.7e+04, 3.809e+04",\
            "5.864e+04, 5.969e+04, 6.186e+04, 6.96e+04, 8.157e+04" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1716, 2287, 4910, 1.655e+04, 5.411e+04",\
            "2141, 2463, 3938, 1.07e+04, 3.7e+04",\
            "8525, 9037, 1.086e+04, 2.07e+04, 6.156e+04",\
            "1.482e+04, 1.87e+04, 2.101e+04, 2.194e+04, 3.802e+04",\
            "1.928e+04, 1.885e+04, 2.051e+04, 2.336e+04, 4.061e+04" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.773e+04, 3.936e+04, 4.218e+04, 4.534e+04, 5.075e+04",\
            "3.808e+04, 3.954e+04, 4.284e+04, 4.608e+04, 5.113e+04",\
            "4.187e+04, 4.27e+04, 4.456e+04, 4.87e+04, 5.462e+04",\
            "6.464e+04, 6.572e+04, 6.847e+04, 7.326e+04, 7.724e+04",\
            "1.642e+05, 1.653e+05, 1.679e+05, 1.726e+05, 1.764e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.144e+04, 2.147e+04, 2.119e+04, 2.423e+04, 2.314e+04",\
            "2.154e+04, 2.168e+04, 2.152e+04, 2.114e+04, 2.395e+04",\
            "2.017e+04, 1.995e+04, 2.228e+04, 2.271e+04, 2.235e+04",\
            "1.965e+04, 2.087e+04, 2.188e+04, 2.161e+04, 2.606e+04",\
            "1.769e+04, 1.991e+04, 2.014e+04, 1.984e+04, 2.381e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004657, 0.004656, 0.004562, 0.004739, 0.004132",\
            "0.004845, 0.004814, 0.00486, 0.004993, 0.004433",\
            "0.004725, 0.004722, 0.00462, 0.0042, 0.004156",\
            "0.003732, 0.003623, 0.003227, 0.002885, 0.001272",\
            "0.003979, 0.003915, 0.003365, 0.0008833, 0.003081" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008711, 0.008727, 0.008861, 0.008931, 0.008774",\
            "0.008828, 0.008868, 0.008966, 0.00909, 0.009004",\
            "0.009294, 0.009374, 0.009394, 0.009027, 0.008763",\
            "0.009167, 0.009097, 0.008976, 0.008896, 0.009029",\
            "0.008773, 0.008733, 0.008653, 0.008681, 0.008756" );
        }
      }
    }
  }
  cell (ulvb_lean__boot_ee) {
    area : 119.6460;
    cell_footprint : "boot_ee";
    cell_leakage_power : 8.593e-06;
    leakage_power () {
      when : "!A";
      value : 1.548e-05;
    }
    leakage_power () {
      when : "A";
      value : 1.704e-06;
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
      capacitance : 0.01184;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3160, 3970, 7055, 2.004e+04, 6.948e+04",\
            "4328, 5066, 8101, 2.076e+04, 6.912e+04",\
            "9168, 1.004e+04, 1.302e+04, 2.626e+04, 8.134e+04",\
            "2.553e+04, 2.685e+04, 3.176e+04, 4.656e+04, 1.045e+05",\
            "6.452e+04, 6.624e+04, 7.109e+04, 8.058e+04, 1.105e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5045, 8461, 1.796e+04, 4.756e+04, 1.78e+05",\
            "5214, 8225, 1.752e+04, 4.688e+04, 1.743e+05",\
            "1.204e+04, 1.372e+04, 2.126e+04, 5.446e+04, 1.984e+05",\
            "2.093e+04, 2.121e+04, 2.759e+04, 5.97e+04, 2.086e+05",\
            "1.915e+04, 2.047e+04, 2.172e+04, 3.802e+04, 1.212e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5.963e+04, 6.144e+04, 6.603e+04, 7.211e+04, 8.075e+04",\
            "6.064e+04, 6.242e+04, 6.688e+04, 7.315e+04, 8.179e+04",\
            "6.517e+04, 6.704e+04, 7.083e+04, 7.782e+04, 8.611e+04",\
            "8.708e+04, 8.865e+04, 9.234e+04, 9.908e+04, 1.065e+05",\
            "1.853e+05, 1.868e+05, 1.903e+05, 1.969e+05, 2.039e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.832e+04, 2.838e+04, 2.63e+04, 3.186e+04, 3.325e+04",\
            "2.842e+04, 2.877e+04, 2.711e+04, 3.183e+04, 3.308e+04",\
            "2.428e+04, 2.463e+04, 3.068e+04, 3.004e+04, 3.398e+04",\
            "2.34e+04, 2.774e+04, 2.958e+04, 2.612e+04, 3.217e+04",\
            "2.312e+04, 2.453e+04, 2.958e+04, 2.666e+04, 3.207e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005232, 0.005235, 0.005202, 0.005089, 0.00504",\
            "0.005399, 0.005392, 0.005406, 0.005325, 0.005237",\
            "0.005195, 0.005267, 0.005032, 0.004981, 0.005014",\
            "0.004496, 0.004459, 0.004427, 0.004211, 0.004209",\
            "0.004476, 0.004239, 0.003677, 0.004261, 0.004565" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009327, 0.009251, 0.009211, 0.009295, 0.00938",\
            "0.009466, 0.009476, 0.009417, 0.009505, 0.009565",\
            "0.009415, 0.00939, 0.009316, 0.009275, 0.009197",\
            "0.009709, 0.009658, 0.009505, 0.009494, 0.009635",\
            "0.009727, 0.009686, 0.009619, 0.009451, 0.009374" );
        }
      }
    }
  }
  cell (ulvb_lean__buf_8) {
    area : 30.4980;
    cell_footprint : "buf";
    cell_leakage_power : 8.376e-06;
    leakage_power () {
      when : "!A";
      value : 5.714e-06;
    }
    leakage_power () {
      when : "A";
      value : 1.104e-05;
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
      capacitance : 0.004823;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5399, 6546, 1.084e+04, 2.843e+04, 9.735e+04",\
            "6626, 7731, 1.215e+04, 2.927e+04, 9.809e+04",\
            "1.035e+04, 1.139e+04, 1.546e+04, 3.261e+04, 1.011e+05",\
            "3.025e+04, 3.191e+04, 3.711e+04, 5.396e+04, 1.224e+05",\
            "7.175e+04, 7.288e+04, 7.736e+04, 9.387e+04, 1.622e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "8948, 9933, 2.077e+04, 5.418e+04, 1.934e+05",\
            "9160, 1.03e+04, 2.055e+04, 5.411e+04, 1.923e+05",\
            "1.319e+04, 1.507e+04, 2.313e+04, 5.341e+04, 1.924e+05",\
            "1.391e+04, 1.585e+04, 2.474e+04, 5.614e+04, 1.924e+05",\
            "2.027e+04, 2.043e+04, 2.832e+04, 5.613e+04, 1.921e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.311e+04, 3.394e+04, 3.646e+04, 4.191e+04, 4.638e+04",\
            "3.439e+04, 3.516e+04, 3.758e+04, 4.313e+04, 4.761e+04",\
            "3.839e+04, 3.978e+04, 4.202e+04, 4.484e+04, 5.149e+04",\
            "6.418e+04, 6.492e+04, 6.726e+04, 7.275e+04, 7.721e+04",\
            "1.651e+05, 1.66e+05, 1.686e+05, 1.735e+05, 1.779e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.628e+04, 1.935e+04, 2.155e+04, 2.156e+04, 2.57e+04",\
            "1.475e+04, 1.86e+04, 2.147e+04, 2.167e+04, 2.549e+04",\
            "2.062e+04, 2.064e+04, 2.03e+04, 2.202e+04, 2.281e+04",\
            "1.413e+04, 1.83e+04, 2.129e+04, 2.158e+04, 2.534e+04",\
            "1.721e+04, 1.86e+04, 1.977e+04, 1.938e+04, 2.403e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002917, 0.002981, 0.002714, 0.002752, 0.002901",\
            "0.002945, 0.003009, 0.002806, 0.002771, 0.002911",\
            "0.002984, 0.003003, 0.002646, 0.002685, 0.002888",\
            "0.002713, 0.002647, 0.002675, 0.002621, 0.00261",\
            "0.002116, 0.002007, 0.002632, 0.002695, 0.00261" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004107, 0.004132, 0.00419, 0.004255, 0.004237",\
            "0.004108, 0.00413, 0.004189, 0.004255, 0.004249",\
            "0.004164, 0.004207, 0.004268, 0.004261, 0.004187",\
            "0.004196, 0.004178, 0.004175, 0.004229, 0.004227",\
            "0.004042, 0.004042, 0.004037, 0.004048, 0.004108" );
        }
      }
    }
  }
  cell (ulvb_lean__clkbuf_16) {
    area : 58.6500;
    cell_footprint : "clkbuf";
    cell_leakage_power : 2.503e-05;
    leakage_power () {
      when : "!A";
      value : 8.762e-06;
    }
    leakage_power () {
      when : "A";
      value : 4.129e-05;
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
      capacitance : 0.01211;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5330, 5858, 8116, 1.705e+04, 5.118e+04",\
            "6833, 7397, 9605, 1.84e+04, 5.259e+04",\
            "1.043e+04, 1.096e+04, 1.292e+04, 2.144e+04, 5.561e+04",\
            "3.319e+04, 3.42e+04, 3.668e+04, 4.482e+04, 7.892e+04",\
            "8.536e+04, 8.594e+04, 8.81e+04, 9.724e+04, 1.306e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "8915, 9550, 1.617e+04, 3.146e+04, 1.002e+05",\
            "8795, 9385, 1.582e+04, 3.136e+04, 9.992e+04",\
            "1.301e+04, 1.342e+04, 1.845e+04, 3.12e+04, 9.974e+04",\
            "1.316e+04, 1.435e+04, 1.848e+04, 3.533e+04, 9.96e+04",\
            "2.01e+04, 2.01e+04, 2.513e+04, 3.519e+04, 1.007e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.293e+04, 2.34e+04, 2.5e+04, 2.885e+04, 3.153e+04",\
            "2.411e+04, 2.454e+04, 2.602e+04, 2.999e+04, 3.291e+04",\
            "3.055e+04, 3.072e+04, 3.113e+04, 3.281e+04, 3.479e+04",\
            "5.473e+04, 5.516e+04, 5.66e+04, 6.028e+04, 6.284e+04",\
            "1.56e+05, 1.563e+05, 1.574e+05, 1.607e+05, 1.636e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.928e+04, 1.963e+04, 2.021e+04, 2.02e+04, 1.775e+04",\
            "1.894e+04, 1.939e+04, 2.014e+04, 2.033e+04, 1.822e+04",\
            "1.448e+04, 1.413e+04, 1.282e+04, 1.35e+04, 2.051e+04",\
            "1.769e+04, 1.805e+04, 1.861e+04, 1.863e+04, 1.648e+04",\
            "1.242e+04, 1.37e+04, 1.489e+04, 1.4e+04, 1.293e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005785, 0.005895, 0.005988, 0.005424, 0.005955",\
            "0.005852, 0.005938, 0.005971, 0.005184, 0.005715",\
            "0.005911, 0.005988, 0.005771, 0.00552, 0.005812",\
            "0.005398, 0.005419, 0.005629, 0.004911, 0.005457",\
            "0.006272, 0.00661, 0.00703, 0.005926, 0.006588" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008443, 0.00846, 0.008508, 0.008503, 0.008521",\
            "0.008429, 0.008436, 0.008486, 0.008499, 0.008516",\
            "0.008254, 0.008277, 0.008338, 0.008462, 0.008747",\
            "0.008142, 0.00821, 0.008372, 0.008446, 0.008453",\
            "0.008211, 0.008215, 0.008247, 0.008334, 0.008352" );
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
    cell_leakage_power : 9.344e-06;
    leakage_power () {
      when : "!A";
      value : 1.732e-05;
    }
    leakage_power () {
      when : "A";
      value : 1.369e-06;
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
      capacitance : 0.03382;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4680, 5276, 7422, 1.634e+04, 5.059e+04",\
            "5905, 6518, 8603, 1.753e+04, 5.183e+04",\
            "9568, 1.009e+04, 1.206e+04, 2.056e+04, 5.474e+04",\
            "3.553e+04, 3.621e+04, 3.85e+04, 4.689e+04, 8.128e+04",\
            "1.225e+05, 1.247e+05, 1.318e+05, 1.469e+05, 1.816e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "8929, 9707, 1.553e+04, 3.158e+04, 9.992e+04",\
            "8884, 9803, 1.51e+04, 3.166e+04, 9.99e+04",\
            "1.249e+04, 1.317e+04, 1.826e+04, 3.178e+04, 9.988e+04",\
            "1.535e+04, 1.592e+04, 1.945e+04, 3.488e+04, 9.993e+04",\
            "4.294e+04, 4.464e+04, 4.313e+04, 4.932e+04, 1.04e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "460, 461.4, 476.7, 593.1, 882.4",\
            "1708, 1716, 1735, 1776, 2177",\
            "4867, 4846, 4795, 4735, 4768",\
            "1.349e+04, 1.383e+04, 1.463e+04, 1.722e+04, 2.54e+04",\
            "2.88e+04, 3.111e+04, 3.84e+04, 5.45e+04, 7.636e+04" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "295, 301.5, 351.4, 504.9, 1141",\
            "1288, 1279, 1264, 1280, 1833",\
            "7235, 7273, 7367, 7518, 7718",\
            "1.872e+04, 1.815e+04, 1.6e+04, 2.035e+04, 2.131e+04",\
            "4.716e+04, 4.76e+04, 4.736e+04, 5.17e+04, 5.067e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005541, 0.00564, 0.005789, 0.00508, 0.005715",\
            "0.005578, 0.005639, 0.005793, 0.005053, 0.005723",\
            "0.005501, 0.005611, 0.005532, 0.005197, 0.00559",\
            "0.005397, 0.005437, 0.005696, 0.0049, 0.005549",\
            "0.005763, 0.005767, 0.005452, 0.004828, 0.004953" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.25e-05, 1.435e-05, -2.143e-05, -0.0001253, -0.0001309",\
            "-1.228e-05, -5.354e-06, 4.7e-06, 8.398e-06, -9.374e-05",\
            "-0.0001177, -0.0001102, -9.4e-05, -8.785e-05, -8.113e-05",\
            "-0.0002607, -0.0002621, -0.0002719, -0.0002474, -0.0002107",\
            "-0.0003193, -0.0002898, -0.0002369, -0.0002784, -0.0001586" );
        }
      }
    }
  }
  cell (ulvb_lean__inv_4) {
    area : 16.4220;
    cell_footprint : "inv";
    cell_leakage_power : 8.307e-07;
    leakage_power () {
      when : "!A";
      value : 1.661e-06;
    }
    leakage_power () {
      when : "A";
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
    pin (A) {
      direction : input;
      capacitance : 0.008527;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5127, 7418, 1.634e+04, 5.059e+04, 1.883e+05",\
            "6365, 8599, 1.753e+04, 5.182e+04, 1.895e+05",\
            "9955, 1.205e+04, 2.056e+04, 5.474e+04, 1.924e+05",\
            "3.604e+04, 3.85e+04, 4.688e+04, 8.128e+04, 2.189e+05",\
            "1.242e+05, 1.318e+05, 1.469e+05, 1.816e+05, 3.192e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9541, 1.551e+04, 3.157e+04, 9.99e+04, 3.776e+05",\
            "9614, 1.508e+04, 3.165e+04, 9.989e+04, 3.776e+05",\
            "1.302e+04, 1.825e+04, 3.177e+04, 9.987e+04, 3.777e+05",\
            "1.575e+04, 1.944e+04, 3.487e+04, 9.992e+04, 3.776e+05",\
            "4.442e+04, 4.312e+04, 4.931e+04, 1.04e+05, 3.776e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "461, 476.7, 593.1, 882.4, 2031",\
            "1714, 1735, 1776, 2177, 3428",\
            "4852, 4796, 4735, 4768, 5713",\
            "1.376e+04, 1.463e+04, 1.722e+04, 2.54e+04, 2.899e+04",\
            "3.055e+04, 3.839e+04, 5.45e+04, 7.636e+04, 1.015e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "299.7, 351.2, 504.8, 1141, 3932",\
            "1280, 1264, 1280, 1833, 4138",\
            "7262, 7366, 7517, 7718, 9037",\
            "1.829e+04, 1.599e+04, 2.035e+04, 2.131e+04, 1.476e+04",\
            "4.764e+04, 4.733e+04, 5.168e+04, 5.067e+04, 5.168e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001388, 0.001431, 0.001258, 0.001403, 0.001419",\
            "0.001386, 0.001438, 0.001248, 0.001403, 0.001429",\
            "0.001382, 0.001362, 0.001288, 0.001373, 0.0014",\
            "0.001338, 0.001403, 0.001212, 0.00136, 0.001388",\
            "0.001419, 0.001357, 0.00119, 0.001212, 0.001241" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-1.132e-05, -2.082e-05, -3.735e-05, -4.787e-05, -4.428e-05",\
            "-1.683e-05, -1.381e-05, -1.312e-05, -3.681e-05, -4.245e-05",\
            "-4.239e-05, -3.788e-05, -3.627e-05, -3.457e-05, -4.104e-05",\
            "-7.894e-05, -8.107e-05, -7.483e-05, -6.451e-05, -4.697e-05",\
            "-8.947e-05, -7.338e-05, -8.366e-05, -5.164e-05, -5.733e-05" );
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

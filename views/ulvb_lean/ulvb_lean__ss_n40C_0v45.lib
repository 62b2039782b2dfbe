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
    variable_1 : input_net_transition;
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
    area : 119.6460;
    cell_footprint : "boot_conv";
    cell_leakage_power : 2.051e-05;
    leakage_power () {
      when : "!A";
      value : 1.287e-05;
    }
    leakage_power () {
      when : "A";
      value : 2.815e-05;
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
      capacitance : 0.009052;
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
            "959.4, 1028, 1186, 1851, 4622",\
            "1150, 1228, 1738, 2875, 5975",\
            "7058, 7021, 7067, 8034, 1.009e+04",\
            "2.182e+04, 2.243e+04, 2.356e+04, 2.495e+04, 2.79e+04",\
            "5.685e+04, 5.835e+04, 6.212e+04, 6.868e+04, 7.697e+04" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "461.4, 478.5, 1014, 2526, 9262",\
            "2199, 2318, 2728, 4655, 1.168e+04",\
            "2394, 2505, 2755, 3710, 8008",\
            "4849, 5072, 5007, 6022, 8773",\
            "9183, 9679, 1.313e+04, 1.615e+04, 2.023e+04" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.498e+04, 2.586e+04, 2.751e+04, 3.002e+04, 3.296e+04",\
            "2.566e+04, 2.644e+04, 2.802e+04, 3.045e+04, 3.341e+04",\
            "3.052e+04, 3.125e+04, 3.281e+04, 3.521e+04, 3.813e+04",\
            "5.376e+04, 5.456e+04, 5.62e+04, 5.865e+04, 6.142e+04",\
            "1.522e+05, 1.529e+05, 1.546e+05, 1.569e+05, 1.597e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7936, 7791, 8134, 8261, 8723",\
            "7395, 7582, 8165, 8483, 9181",\
            "7260, 7480, 8116, 8442, 9111",\
            "7827, 7785, 7924, 8008, 8548",\
            "7005, 8202, 7451, 8084, 8644" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003806, 0.003794, 0.003796, 0.00415, 0.003746",\
            "0.003348, 0.003437, 0.003478, 0.003407, 0.002908",\
            "0.003086, 0.003046, 0.002989, 0.003383, 0.001774",\
            "0.00344, 0.003492, 0.00323, 0.0005417, 0.00172",\
            "0.00335, 0.003362, 0.003541, 0.003987, 0.003492" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009416, 0.009413, 0.009473, 0.009597, 0.009517",\
            "0.009411, 0.009417, 0.009545, 0.009559, 0.009467",\
            "0.009362, 0.009344, 0.009516, 0.009486, 0.009557",\
            "0.009522, 0.009597, 0.009614, 0.009497, 0.009446",\
            "0.009578, 0.009524, 0.009472, 0.009583, 0.009583" );
        }
      }
    }
  }
  cell (ulvb_lean__boot_ee) {
    area : 126.6840;
    cell_footprint : "boot_ee";
    cell_leakage_power : 1.481e-05;
    leakage_power () {
      when : "!A";
      value : 2.943e-05;
    }
    leakage_power () {
      when : "A";
      value : 1.873e-07;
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
      capacitance : 0.01182;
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
            "1598, 1924, 3265, 8454, 2.921e+04",\
            "2887, 3361, 5355, 1.343e+04, 4.634e+04",\
            "7826, 8287, 9249, 1.313e+04, 2.906e+04",\
            "2.384e+04, 2.431e+04, 2.593e+04, 2.993e+04, 4.659e+04",\
            "6.186e+04, 6.341e+04, 6.715e+04, 7.445e+04, 8.896e+04" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1942, 2494, 5664, 1.927e+04, 7.274e+04",\
            "4315, 5206, 9935, 3.069e+04, 1.162e+05",\
            "3125, 3642, 6282, 1.549e+04, 5.626e+04",\
            "4379, 5710, 6275, 1.601e+04, 5.961e+04",\
            "8621, 1.046e+04, 1.353e+04, 2.04e+04, 5.167e+04" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.494e+04, 3.643e+04, 3.926e+04, 4.324e+04, 4.767e+04",\
            "3.621e+04, 3.762e+04, 4.045e+04, 4.449e+04, 4.902e+04",\
            "4.019e+04, 4.153e+04, 4.433e+04, 4.825e+04, 5.269e+04",\
            "6.344e+04, 6.487e+04, 6.757e+04, 7.153e+04, 7.581e+04",\
            "1.618e+05, 1.632e+05, 1.659e+05, 1.698e+05, 1.742e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.164e+04, 1.193e+04, 1.278e+04, 1.279e+04, 1.266e+04",\
            "1.159e+04, 1.22e+04, 1.234e+04, 1.313e+04, 1.301e+04",\
            "1.155e+04, 1.173e+04, 1.217e+04, 1.232e+04, 1.306e+04",\
            "1.124e+04, 1.194e+04, 1.249e+04, 1.277e+04, 1.231e+04",\
            "1.152e+04, 1.161e+04, 1.204e+04, 1.219e+04, 1.285e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004491, 0.004495, 0.004322, 0.004376, 0.004388",\
            "0.004005, 0.00394, 0.003978, 0.003929, 0.003943",\
            "0.003863, 0.003856, 0.00383, 0.003749, 0.003798",\
            "0.004012, 0.003864, 0.003602, 0.003532, 0.003592",\
            "0.004078, 0.004045, 0.004059, 0.004106, 0.004032" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009786, 0.009828, 0.009839, 0.009806, 0.009874",\
            "0.009809, 0.009852, 0.009785, 0.009828, 0.009827",\
            "0.009732, 0.009722, 0.009888, 0.009818, 0.009854",\
            "0.009834, 0.009811, 0.009764, 0.009839, 0.009831",\
            "0.009752, 0.009767, 0.009843, 0.009788, 0.009827" );
        }
      }
    }
  }
  cell (ulvb_lean__buf_8) {
    area : 30.4980;
    cell_footprint : "buf";
    cell_leakage_power : 3.734e-06;
    leakage_power () {
      when : "!A";
      value : 3.891e-08;
    }
    leakage_power () {
      when : "A";
      value : 7.43e-06;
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
      capacitance : 0.004649;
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
            "5401, 6548, 1.076e+04, 2.81e+04, 9.714e+04",\
            "6143, 7372, 1.164e+04, 2.88e+04, 9.763e+04",\
            "1.144e+04, 1.265e+04, 1.697e+04, 3.427e+04, 1.032e+05",\
            "2.781e+04, 2.879e+04, 3.312e+04, 5.026e+04, 1.191e+05",\
            "7.096e+04, 7.217e+04, 7.654e+04, 9.353e+04, 1.619e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7440, 1.004e+04, 1.86e+04, 5.342e+04, 1.927e+05",\
            "7856, 9879, 1.84e+04, 5.316e+04, 1.923e+05",\
            "8207, 1.009e+04, 1.851e+04, 5.315e+04, 1.923e+05",\
            "8159, 1.046e+04, 1.861e+04, 5.319e+04, 1.923e+05",\
            "1.105e+04, 1.268e+04, 2.072e+04, 5.404e+04, 1.924e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.454e+04, 3.55e+04, 3.782e+04, 4.205e+04, 4.776e+04",\
            "3.56e+04, 3.651e+04, 3.888e+04, 4.305e+04, 4.88e+04",\
            "4.184e+04, 4.28e+04, 4.512e+04, 4.935e+04, 5.506e+04",\
            "6.677e+04, 6.773e+04, 7.005e+04, 7.429e+04, 7.999e+04",\
            "1.661e+05, 1.67e+05, 1.694e+05, 1.736e+05, 1.793e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.156e+04, 1.239e+04, 1.322e+04, 1.463e+04, 1.647e+04",\
            "1.17e+04, 1.196e+04, 1.314e+04, 1.467e+04, 1.632e+04",\
            "1.154e+04, 1.24e+04, 1.321e+04, 1.463e+04, 1.648e+04",\
            "1.161e+04, 1.24e+04, 1.325e+04, 1.463e+04, 1.646e+04",\
            "1.164e+04, 1.253e+04, 1.319e+04, 1.466e+04, 1.651e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002802, 0.002893, 0.002868, 0.002856, 0.002865",\
            "0.002841, 0.002852, 0.002821, 0.002824, 0.002828",\
            "0.002539, 0.00264, 0.002671, 0.002708, 0.002754",\
            "0.002608, 0.002568, 0.002543, 0.002551, 0.002573",\
            "0.002643, 0.002575, 0.002604, 0.00264, 0.00266" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004091, 0.00411, 0.004129, 0.004128, 0.004141",\
            "0.004094, 0.004105, 0.004104, 0.004119, 0.004124",\
            "0.004066, 0.004086, 0.004106, 0.004103, 0.004115",\
            "0.00404, 0.004046, 0.004074, 0.004083, 0.004105",\
            "0.004048, 0.004046, 0.004038, 0.004078, 0.004077" );
        }
      }
    }
  }
  cell (ulvb_lean__clkbuf_16) {
    area : 58.6500;
    cell_footprint : "clkbuf";
    cell_leakage_power : 1.823e-05;
    leakage_power () {
      when : "!A";
      value : 5.902e-06;
    }
    leakage_power () {
      when : "A";
      value : 3.056e-05;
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
      capacitance : 0.01193;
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
            "5329, 5857, 8012, 1.674e+04, 5.124e+04",\
            "6443, 7082, 9180, 1.781e+04, 5.221e+04",\
            "1.209e+04, 1.268e+04, 1.479e+04, 2.339e+04, 5.786e+04",\
            "3.111e+04, 3.16e+04, 3.37e+04, 4.224e+04, 7.667e+04",\
            "8.462e+04, 8.524e+04, 8.753e+04, 9.607e+04, 1.301e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7255, 8477, 1.271e+04, 3.002e+04, 9.96e+04",\
            "7469, 8360, 1.268e+04, 2.987e+04, 9.941e+04",\
            "7411, 8161, 1.274e+04, 2.995e+04, 9.941e+04",\
            "7808, 8865, 1.293e+04, 2.99e+04, 9.94e+04",\
            "1.066e+04, 1.151e+04, 1.529e+04, 3.129e+04, 9.978e+04" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.498e+04, 2.536e+04, 2.651e+04, 2.878e+04, 3.242e+04",\
            "2.61e+04, 2.644e+04, 2.746e+04, 2.985e+04, 3.344e+04",\
            "3.233e+04, 3.271e+04, 3.386e+04, 3.613e+04, 3.977e+04",\
            "5.729e+04, 5.766e+04, 5.882e+04, 6.11e+04, 6.474e+04",\
            "1.566e+05, 1.57e+05, 1.581e+05, 1.604e+05, 1.641e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "8472, 8525, 9411, 9571, 1.14e+04",\
            "8750, 9011, 8956, 1.041e+04, 1.128e+04",\
            "8468, 8520, 9434, 9574, 1.14e+04",\
            "8464, 8517, 9504, 9591, 1.139e+04",\
            "8566, 8505, 9327, 9578, 1.138e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005475, 0.005606, 0.005495, 0.005566, 0.005602",\
            "0.005616, 0.005689, 0.005501, 0.005581, 0.00559",\
            "0.005118, 0.005206, 0.005187, 0.005248, 0.005312",\
            "0.005397, 0.005415, 0.005346, 0.00548, 0.005564",\
            "0.005039, 0.005089, 0.005194, 0.00524, 0.005318" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008563, 0.008574, 0.00862, 0.008706, 0.00867",\
            "0.008557, 0.008591, 0.008644, 0.008654, 0.008616",\
            "0.008518, 0.008524, 0.008567, 0.008653, 0.008623",\
            "0.008502, 0.008498, 0.008489, 0.008512, 0.008613",\
            "0.008497, 0.008515, 0.008528, 0.008492, 0.008549" );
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
    cell_leakage_power : 1.356e-05;
    leakage_power () {
      when : "!A";
      value : 2.672e-05;
    }
    leakage_power () {
      when : "A";
      value : 3.903e-07;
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
      capacitance : 0.03267;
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
            "4681, 5278, 7387, 1.606e+04, 5.054e+04",\
            "5696, 6234, 8478, 1.709e+04, 5.158e+04",\
            "1.202e+04, 1.263e+04, 1.477e+04, 2.34e+04, 5.789e+04",\
            "3.689e+04, 3.756e+04, 3.972e+04, 4.836e+04, 8.283e+04",\
            "1.23e+05, 1.255e+05, 1.327e+05, 1.475e+05, 1.821e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7453, 8239, 1.281e+04, 3.002e+04, 9.949e+04",\
            "7379, 8611, 1.259e+04, 2.998e+04, 9.947e+04",\
            "7577, 8307, 1.282e+04, 3.002e+04, 9.949e+04",\
            "1.088e+04, 1.148e+04, 1.48e+04, 3.035e+04, 9.949e+04",\
            "3.944e+04, 3.988e+04, 4.09e+04, 4.693e+04, 1.028e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "460, 461.4, 476.7, 593.1, 882.4",\
            "1171, 1163, 1148, 1156, 1689",\
            "4614, 4868, 5669, 6461, 7374",\
            "1.383e+04, 1.444e+04, 1.638e+04, 2.019e+04, 2.585e+04",\
            "2.908e+04, 3.171e+04, 3.92e+04, 5.495e+04, 7.729e+04" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "295, 301.5, 351.4, 504.9, 1141",\
            "1962, 1980, 2028, 2133, 2595",\
            "5058, 5121, 5130, 4632, 3725",\
            "1.118e+04, 1.115e+04, 1.186e+04, 1.247e+04, 1.327e+04",\
            "4.312e+04, 4.369e+04, 4.525e+04, 4.739e+04, 4.902e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005444, 0.005531, 0.005542, 0.005619, 0.005725",\
            "0.00545, 0.005571, 0.005433, 0.00555, 0.005654",\
            "0.005305, 0.005402, 0.005408, 0.00548, 0.005588",\
            "0.005237, 0.005198, 0.005397, 0.005353, 0.005431",\
            "0.005297, 0.005327, 0.005364, 0.00537, 0.005424" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.876e-05, 9.117e-05, 5.612e-05, -3.036e-05, -4.7e-05",\
            "-0.0001387, -0.0001349, -0.0001229, -9.962e-05, -8.261e-05",\
            "-0.0002621, -0.0002551, -0.0002344, -0.0002097, -0.0001332",\
            "-0.0003134, -0.0003056, -0.0002433, -0.000192, -0.0001639",\
            "-0.0003184, -0.0003172, -0.0002978, -0.0002631, -0.0002052" );
        }
      }
    }
  }
  cell (ulvb_lean__inv_4) {
    area : 16.4220;
    cell_footprint : "inv";
    cell_leakage_power : 2.139e-06;
    leakage_power () {
      when : "!A";
      value : 4.279e-06;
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
      capacitance : 0.008302;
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
            "5129, 7384, 1.605e+04, 5.054e+04, 1.882e+05",\
            "6098, 8474, 1.709e+04, 5.157e+04, 1.893e+05",\
            "1.248e+04, 1.477e+04, 2.34e+04, 5.788e+04, 1.956e+05",\
            "3.74e+04, 3.971e+04, 4.835e+04, 8.282e+04, 2.206e+05",\
            "1.249e+05, 1.326e+05, 1.475e+05, 1.821e+05, 3.199e+05" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "8024, 1.28e+04, 3.001e+04, 9.948e+04, 3.777e+05",\
            "8364, 1.258e+04, 2.997e+04, 9.945e+04, 3.777e+05",\
            "8104, 1.281e+04, 3.001e+04, 9.948e+04, 3.777e+05",\
            "1.122e+04, 1.479e+04, 3.034e+04, 9.948e+04, 3.777e+05",\
            "3.972e+04, 4.088e+04, 4.692e+04, 1.028e+05, 3.777e+05" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "461, 476.7, 593.1, 882.4, 2031",\
            "1165, 1148, 1156, 1689, 3207",\
            "4803, 5668, 6462, 7374, 9522",\
            "1.429e+04, 1.638e+04, 2.019e+04, 2.585e+04, 3.21e+04",\
            "3.108e+04, 3.919e+04, 5.494e+04, 7.729e+04, 1.025e+05" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "299.7, 351.2, 504.8, 1141, 3932",\
            "1975, 2028, 2133, 2595, 4864",\
            "5108, 5129, 4631, 3725, 5349",\
            "1.116e+04, 1.185e+04, 1.247e+04, 1.326e+04, 1.299e+04",\
            "4.355e+04, 4.522e+04, 4.737e+04, 4.901e+04, 4.965e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001376, 0.00139, 0.001407, 0.001432, 0.001441",\
            "0.001388, 0.001358, 0.001389, 0.001415, 0.001433",\
            "0.001345, 0.001355, 0.001372, 0.001398, 0.001418",\
            "0.001303, 0.001353, 0.00134, 0.001359, 0.001377",\
            "0.001329, 0.001344, 0.001345, 0.001358, 0.001374" );
        }
        fall_power (energy_5x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.209e-05, 3.228e-06, -1.686e-05, -2.191e-05, -2.13e-05",\
            "-4.322e-05, -4.008e-05, -3.487e-05, -2.899e-05, -3.521e-05",\
            "-7.331e-05, -6.769e-05, -6.168e-05, -4.399e-05, -4.151e-05",\
            "-8.629e-05, -7.088e-05, -5.809e-05, -5.094e-05, -4.722e-05",\
            "-8.97e-05, -8.483e-05, -7.583e-05, -6.124e-05, -5.14e-05" );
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

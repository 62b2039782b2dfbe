library (ulvb_fast__ss_n40C_0v45) {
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
  default_max_transition : 960;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 4, 15, 60, 240");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 4, 15, 60, 240");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  cell (ulvb_fast__tap) {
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
  cell (ulvb_fast__boot_conv) {
    area : 107.9160;
    cell_footprint : "boot_conv";
    cell_leakage_power : 0.0003521;
    leakage_power () {
      when : "!A";
      value : 0.0005972;
    }
    leakage_power () {
      when : "A";
      value : 0.000107;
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
      capacitance : 0.00684;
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
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "38.29, 39.49, 45.92, 61.77, 98.86",\
            "39.41, 40.5, 46.29, 61.85, 97.87",\
            "41.28, 43.93, 51.65, 64.54, 100.8",\
            "64.94, 66.08, 70.85, 86.81, 122.6",\
            "109, 112.2, 126.6, 159.1, 198.5" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "23.67, 24.25, 45.2, 55.91, 125.9",\
            "24.45, 24.14, 42.42, 54.23, 119.4",\
            "40.5, 43.03, 34.82, 47.12, 110.3",\
            "25.77, 24.89, 38.67, 52.85, 116.3",\
            "78.34, 86.29, 94.61, 106.1, 141.5" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "158.9, 162.7, 187.9, 259.7, 447",\
            "160.3, 164.1, 189.1, 261.4, 448.4",\
            "159.6, 165.9, 194, 261, 451.3",\
            "181.3, 186.9, 214.8, 285.7, 482.5",\
            "268.6, 272, 295.7, 378.1, 575.2" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "86.25, 126.8, 224.8, 223.5, 604.2",\
            "86.29, 125.2, 224.6, 223.9, 604",\
            "89.14, 165.4, 216.7, 225.6, 597.8",\
            "81.7, 152.2, 216.1, 220.3, 610.3",\
            "85.69, 87.8, 209.3, 240.3, 627.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.03596, 0.07336, 0.0384, -0.0004635, 0.009201",\
            "-0.03305, 0.07247, 0.03934, -0.0004203, 0.01038",\
            "0.06391, 0.06761, -0.01522, 0.0029, 0.005255",\
            "-0.0151, 0.05514, 0.03931, -0.0001443, 0.009396",\
            "-0.003161, -0.00872, 0.04221, 0.001098, 0.005202" );
        }
        fall_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.008723, -0.005668, 0.01318, 0.009492, 0.009108",\
            "-0.008645, -0.005548, 0.009154, 0.009023, 0.009109",\
            "-0.01143, -0.005715, 0.009145, 0.009071, 0.009172",\
            "-0.0106, -0.005559, 0.009273, 0.009062, 0.009183",\
            "-0.003603, -0.003279, 0.009644, 0.008862, 0.00923" );
        }
      }
    }
  }
  cell (ulvb_fast__boot_ee) {
    area : 136.0680;
    cell_footprint : "boot_ee";
    cell_leakage_power : 0.0005375;
    leakage_power () {
      when : "!A";
      value : 0.0005204;
    }
    leakage_power () {
      when : "A";
      value : 0.0005547;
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
      capacitance : 0.01243;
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
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "49.05, 54.7, 59.04, 83.82, 158",\
            "51.51, 52.98, 61.41, 82.65, 153.1",\
            "51.9, 55.37, 64.23, 84.86, 151.6",\
            "71.97, 74.96, 85.05, 102.9, 166.8",\
            "124.1, 132.2, 152.3, 174.8, 232.6" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "52.73, 53.17, 48.31, 86.75, 272.4",\
            "33.4, 32.54, 63.81, 80.45, 245",\
            "53.09, 55.02, 43.92, 78.09, 218.2",\
            "48.33, 52.96, 46.21, 71.87, 211.9",\
            "93.63, 94.16, 98.74, 115.6, 203.8" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "71.48, 72.91, 75.73, 86.5, 116.7",\
            "71.81, 73.41, 76.5, 85.83, 115.5",\
            "74.47, 75.8, 78.52, 88.93, 117.7",\
            "91.13, 93.36, 94.97, 105.5, 134.7",\
            "157.6, 159.2, 166.1, 181, 211.5" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "56.58, 54.44, 47.8, 68.41, 106.8",\
            "58.02, 56.38, 50.78, 64.07, 101.9",\
            "53.06, 51.05, 44.89, 62.61, 98.12",\
            "56.78, 56.44, 47.51, 52.74, 90.76",\
            "83.96, 91.68, 91.79, 58.78, 95.15" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3468, 0.3352, -0.2904, -0.2931, 0.299",\
            "0.05285, 0.03666, 0.0505, 0.05678, 0.005802",\
            "-0.03812, 0.04464, 0.002087, 0.0003094, 0.01192",\
            "-0.04015, 0.04963, 0.006124, 0.005278, 0.006544",\
            "-0.01262, -0.02096, 0.01198, 0.007854, 0.007559" );
        }
        fall_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02549, 0.02883, 0.02635, 0.01238, 0.01204",\
            "0.02153, 0.02554, 0.02572, 0.01255, 0.01173",\
            "0.02829, 0.01065, 0.02904, 0.01066, 0.01029",\
            "0.00296, 0.01037, 0.02423, 0.01051, 0.01064",\
            "-0.01806, 0.01036, 0.0113, 0.01131, 0.01115" );
        }
      }
    }
  }
  cell (ulvb_fast__buf_8) {
    area : 18.7680;
    cell_footprint : "buf";
    cell_leakage_power : 0.0003264;
    leakage_power () {
      when : "!A";
      value : 0.0004005;
    }
    leakage_power () {
      when : "A";
      value : 0.0002523;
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
      capacitance : 0.00311;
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
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "23.28, 25.54, 31.72, 53.56, 143.8",\
            "24.56, 26.78, 33.09, 54.93, 145.7",\
            "29.54, 31.82, 37.81, 59.75, 150",\
            "51.05, 53.28, 58.72, 80.67, 173.5",\
            "106.7, 107.7, 118.6, 160, 247.6" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "26.09, 27.43, 29.63, 74.71, 316.2",\
            "25.72, 28.17, 28.77, 75.09, 310.7",\
            "24.96, 26.65, 29.59, 73, 316.9",\
            "23.2, 26.93, 28.45, 79.94, 282",\
            "74.62, 76.33, 93.44, 129.2, 327.5" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "47.99, 51, 59.08, 67.36, 99.74",\
            "49.15, 52.08, 60.22, 68.59, 101",\
            "55.65, 61.86, 65.65, 73.72, 105",\
            "75.22, 77.55, 85.26, 94.35, 126.1",\
            "157.6, 159.1, 167.3, 179.7, 211.4" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "56.79, 58.61, 44.4, 49.25, 98.02",\
            "56.43, 58.32, 44.25, 49.35, 97.75",\
            "54.63, 55.47, 42.22, 45.91, 102.8",\
            "51.94, 54.32, 40.92, 42.83, 102.6",\
            "80.1, 73.47, 59.62, 38.49, 105.3" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09585, -0.05152, 0.003702, 0.003683, 0.001644",\
            "0.09634, -0.05504, 0.004385, 0.003651, 0.002012",\
            "0.09101, 0.05249, 0.001691, 0.003794, 0.001625",\
            "0.09488, -0.0555, 0.00241, 0.00211, 0.002553",\
            "0.0002226, -0.001039, 0.01617, 0.002331, 0.001993" );
        }
        fall_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.005557, 0.003537, 0.003147, 0.003651, 0.003663",\
            "-0.00596, 0.00353, 0.003575, 0.003759, 0.003668",\
            "-0.003422, 0.003612, 0.002118, 0.003488, 0.003631",\
            "-0.006624, 0.009647, 0.002844, 0.003863, 0.003738",\
            "-0.003217, 0.009371, 0.004141, 0.003734, 0.003623" );
        }
      }
    }
  }
  cell (ulvb_fast__clkbuf_16) {
    area : 32.8440;
    cell_footprint : "clkbuf";
    cell_leakage_power : 0.0006445;
    leakage_power () {
      when : "!A";
      value : 0.0008038;
    }
    leakage_power () {
      when : "A";
      value : 0.0004851;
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
      capacitance : 0.007865;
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
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "22.72, 23.83, 27.12, 37.21, 82.79",\
            "24.01, 25.1, 27.96, 38.55, 84.08",\
            "28.96, 30.12, 32.53, 43.48, 89.1",\
            "50.52, 51.68, 54.47, 65.08, 110.1",\
            "106.5, 107, 109.6, 137.8, 188" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "25.08, 24.15, 18.51, 40.35, 154.9",\
            "24.53, 24.16, 21.58, 40.57, 155.3",\
            "24.14, 23.14, 20.61, 39.92, 155.8",\
            "21.15, 24.85, 17.17, 45.59, 157.4",\
            "74.42, 75.1, 79.42, 97.1, 183.2" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "38.76, 38.96, 38.48, 43.44, 59.52",\
            "40.18, 40.39, 39.67, 44.72, 60.79",\
            "44.01, 44.17, 44.33, 49.48, 65.58",\
            "66.48, 66.44, 67.11, 70.66, 86.55",\
            "107.4, 108.1, 112.8, 140.6, 167.3" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "21.43, 21.39, 20.11, 23.71, 52.23",\
            "21.64, 21.57, 19.74, 23.72, 52.2",\
            "19.81, 19.86, 19.87, 23.08, 52.62",\
            "21.25, 21.54, 20.97, 23.24, 50.19",\
            "75.7, 76.89, 87.25, 86.69, 102.1" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.183, 0.1335, -0.01316, 0.00975, 0.00435",\
            "-0.1835, 0.1367, 0.001254, 0.009974, 0.004351",\
            "-0.1743, 0.1227, 0.005119, 0.00986, 0.004013",\
            "0.1912, -0.1441, -0.007361, 0.0048, 0.004994",\
            "0.001121, -0.0002405, -0.007415, 0.006044, 0.004744" );
        }
        fall_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.02378, 0.02991, 0.01815, 0.007144, 0.00718",\
            "-0.01847, 0.03088, 0.01898, 0.007793, 0.007394",\
            "-0.02377, 0.03488, 0.01896, 0.007993, 0.007639",\
            "-0.01107, 0.02509, 0.01744, 0.007277, 0.007388",\
            "0.002929, 0.002712, 0.007753, 0.007364, 0.007062" );
        }
      }
    }
  }
  cell (ulvb_fast__decap) {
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
  cell (ulvb_fast__fill_1) {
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
  cell (ulvb_fast__fill_2) {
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
  cell (ulvb_fast__fill_4) {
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
  cell (ulvb_fast__fill_8) {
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
  cell (ulvb_fast__inv_16) {
    area : 25.8060;
    cell_footprint : "inv";
    cell_leakage_power : 0.000691;
    leakage_power () {
      when : "!A";
      value : 0.0007615;
    }
    leakage_power () {
      when : "A";
      value : 0.0006205;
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
      capacitance : 0.02297;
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
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4.568, 5.384, 8.271, 19.52, 65.1",\
            "5.806, 6.509, 9.408, 20.84, 66.38",\
            "10.86, 11.5, 14.2, 25.82, 71.86",\
            "27.15, 28.23, 33.24, 45.73, 90.74",\
            "87.92, 91.56, 98.22, 112.4, 171.5" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "8.267, 9.496, 16.67, 42.6, 146.3",\
            "8.111, 9.383, 15.85, 41.96, 146.7",\
            "9.705, 11.05, 17.42, 41.16, 137.8",\
            "20.46, 22.86, 26.02, 51.48, 153.9",\
            "152.9, 146.1, 120.1, 98.35, 170.2" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.89, 2.175, 3.179, 7.144, 22.78",\
            "3.288, 3.507, 4.757, 8.423, 24.1",\
            "7.79, 8.231, 9.647, 14.32, 29.74",\
            "26.43, 26.56, 27.03, 36.96, 53.22",\
            "88.68, 92.33, 98.41, 104.1, 143.2" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.42, 3.401, 5.441, 13.91, 46.82",\
            "2.735, 3.357, 5.206, 12.94, 46.51",\
            "5.432, 5.476, 7.004, 14.45, 46.03",\
            "18.54, 18.59, 19.08, 24.39, 50.08",\
            "150.4, 142.1, 109.5, 78.46, 93.52" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04969, 0.03227, -0.007881, 0.007092, 0.004625",\
            "0.05896, 0.004626, -0.01838, 0.007581, 0.004593",\
            "0.05796, -0.03138, 0.006709, 0.004947, 0.004456",\
            "-0.02666, -0.04519, 0.01081, 0.005354, 0.004908",\
            "0.003852, 0.003485, 0.001892, 0.006592, 0.004482" );
        }
        fall_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01795, 0.006391, 0.002176, 0.0001935, 0.0005298",\
            "0.008747, 0.0088, 0.001533, 0.0007411, 0.0005591",\
            "0.03066, 0.006082, -0.000795, 0.0004757, 0.0005572",\
            "-0.0008788, 0.002088, -0.0009239, 0.000517, 0.000558",\
            "0.0004015, 0.0003876, 0.0002882, 0.001013, 0.0005936" );
        }
      }
    }
  }
  cell (ulvb_fast__inv_4) {
    area : 11.7300;
    cell_footprint : "inv";
    cell_leakage_power : 0.0001703;
    leakage_power () {
      when : "!A";
      value : 0.0001875;
    }
    leakage_power () {
      when : "A";
      value : 0.0001531;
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
      capacitance : 0.005685;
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
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5.1, 8.217, 19.99, 66.24, 251.1",\
            "6.38, 9.498, 20.83, 66.33, 248.5",\
            "11.41, 14.33, 25.75, 71.44, 253.9",\
            "27.86, 33.17, 45.94, 91.16, 273",\
            "90.63, 98.15, 112.4, 172.6, 353" );
        }
        rise_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.267, 17.5, 41.73, 158.3, 620.7",\
            "9.311, 17.42, 43.74, 152.6, 588.7",\
            "10.89, 17.04, 39.35, 133.4, 559.6",\
            "22.33, 28.34, 50.35, 139.1, 569.5",\
            "148.2, 120.7, 98.36, 173.8, 554" );
        }
        cell_fall (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.07, 3.144, 6.996, 22.77, 85.78",\
            "3.459, 4.476, 8.424, 24.08, 87.09",\
            "8.094, 9.655, 13.31, 29.04, 91.57",\
            "26.51, 27.01, 32.25, 49.21, 111.8",\
            "91.42, 98.34, 104, 121.8, 192.7" );
        }
        fall_transition (delay_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.592, 5.123, 14.86, 45.4, 178.8",\
            "2.876, 5.61, 14.49, 45.51, 178.9",\
            "5.609, 7.578, 15.95, 50.62, 174",\
            "18.6, 19.11, 23.99, 52.1, 199",\
            "144.7, 110.2, 78.53, 98.92, 206.3" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.001964, 0.006535, 0.003684, 0.001249, 0.00119",\
            "0.0003625, 0.007215, 0.003917, 0.0009595, 0.0002534",\
            "0.0004025, -0.005002, 0.004311, 0.0009426, 0.0001917",\
            "-0.01026, 0.001218, 0.001164, 0.000938, 0.0002309",\
            "0.0008951, 0.0004743, 0.001741, 0.001037, 0.0002615" );
        }
        fall_power (energy_5x5) {
          index_1 ("1, 4, 15, 60, 240");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006787, 0.001876, -0.0001609, 0.0001385, 0.0001346",\
            "0.005729, -0.0001948, 8.248e-06, 0.0001436, 0.0001348",\
            "0.00694, 6.627e-05, 0.0003232, 0.0001298, 0.0001332",\
            "-0.0002562, -0.0004526, 0.0001898, 0.0001322, 0.0001285",\
            "9.22e-05, 7.421e-05, 1.983e-05, 0.0001256, 0.0001361" );
        }
      }
    }
  }
  cell (ulvb_fast__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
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
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (ulvb_fast__tie_lo) {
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
